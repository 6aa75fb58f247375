import numpy as np

from khumbu.errors import StabilityError

HALF_ROOT = 1.0 / np.sqrt(2.0)

# SINGLE-ENDED TO MODAL WAVES
THREE_PORT = np.array([[HALF_ROOT, -HALF_ROOT, 0.0],
                       [HALF_ROOT, HALF_ROOT, 0.0],
                       [0.0, 0.0, 1.0]])
FOUR_PORT = HALF_ROOT * np.array([[1.0, -1.0, 0.0, 0.0],
                                  [0.0, 0.0, 1.0, -1.0],
                                  [1.0, 1.0, 0.0, 0.0],
                                  [0.0, 0.0, 1.0, 1.0]])


def _square(s, ports):
    s = np.asarray(s)
    if s.ndim < 2 or s.shape[-2:] != (ports, ports):
        raise StabilityError(f"expected S of shape (N, {ports}, {ports}), got {s.shape}")
    if s.size == 0:
        raise StabilityError("S holds no frequency points")
    if not np.all(np.isfinite(s)):
        raise StabilityError("S holds NaN or inf")
    return s.astype(complex)


def delta(s):
    """Determinant of each 2x2 S matrix."""
    s = _square(s, 2)
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollett_k(s):
    """Rollett stability factor K of S of shape (..., 2, 2).

    K is +inf or -inf where the two-port has no loop gain (S12 S21 = 0).
    """
    s = _square(s, 2)
    numerator = (1.0 - np.abs(s[..., 0, 0]) ** 2 - np.abs(s[..., 1, 1]) ** 2
                 + np.abs(delta(s)) ** 2)
    denominator = 2.0 * np.abs(s[..., 0, 1] * s[..., 1, 0])
    if np.any((denominator == 0) & (numerator == 0)):
        raise StabilityError("K is 0/0 where S12 S21 and the K numerator both vanish")
    with np.errstate(divide="ignore"):
        return numerator / denominator


def b1(s):
    """Stability measure B1 = 1 + |S11|^2 - |S22|^2 - |Delta|^2 of S of shape (..., 2, 2)."""
    s = _square(s, 2)
    return (1.0 + np.abs(s[..., 0, 0]) ** 2 - np.abs(s[..., 1, 1]) ** 2
            - np.abs(delta(s)) ** 2)


def _modal(s, transform):
    # Single-ended waves go to modal waves by an orthogonal matrix, so S_mm = M S M^T
    return transform @ s @ transform.T


def modal_3port(s3):
    """Mixed-mode S of a 3-port ordered (inp, inn, out), ports (d, c, out).

    The reference impedances are 100, 25 and 50 ohm.
    """
    return _modal(_square(s3, 3), THREE_PORT)


def modal_4port(s4):
    """Mixed-mode S of a 4-port ordered (inp, inn, outp, outn), ports (d1, d2, c1, c2).

    The reference impedances are 100, 100, 25 and 25 ohm.
    """
    return _modal(_square(s4, 4), FOUR_PORT)


def diff_to_se(s3):
    """Two-ports of a 3-port ordered (inp, inn, out).

    Returns (s_diff, s_common): port 1 is the differential (100 ohm) or the
    common-mode (25 ohm) input, port 2 the single-ended 50 ohm output.
    """
    modal = modal_3port(s3)
    s_diff = modal[..., [0, 2], :][..., :, [0, 2]]
    s_common = modal[..., [1, 2], :][..., :, [1, 2]]
    return s_diff, s_common


def mixed_mode_4port(s4):
    """Sdd and Scc two-ports of a 4-port ordered (inp, inn, outp, outn)."""
    modal = modal_4port(s4)
    return modal[..., 0:2, 0:2], modal[..., 2:4, 2:4]
