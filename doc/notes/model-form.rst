Behavioural model that could not follow the class-AB curve
==========================================================

The first forms of the behavioural model had one gain-expansion term under a
Rapp knee, with an AM-PM either tied to the expansion and the knee or made of
a lead and a lag term with knees of their own. Fitted to the compress steps of
the extracted-core runs, their OP1dB matched the transistors' within 0.25 dB,
but their EVM on the OFDM record differed from the table EVM of compress by up
to 1.8 dB at ss_cold and 0.7-1.6 dB at tt and ff_cold, even with the fit
weighted by how much of the record's power passes through each part of the
curve (Python fits of the runs of `signoff sim signoff/khumbu.toml compress`,
schematic with the extracted core).

Cause
-----
The class-AB gain first falls by 0.1-0.5 dB as drive rises, and only then
expands. A single expansion term cannot fall, so the fit smoothed the dip away,
and with it part of the AM-AM distortion that sets the EVM (the table's AM-AM
alone gives -33.4 dB at tt, the model's -35.5 dB). The dip is deepest at
ss_cold. The phase-lead term's knee also ran to its bound at three corners, because
the measured lead grows with drive power all the way to the knee.

Fix
---
- An early-compression term with its own knee stands beside the expansion term.
- The phase lead grows with the square of the drive and is tapered by the
  square of the Rapp knee, so it levels off in compression with one parameter.
- The fit takes the complex error on the record's envelope at +5 dBm average
  output, against a spline through the steps in log drive, and fits a constant
  phase beside the parameters and then drops it, since the model carries none.

The model bench then gives EVM within 0.08 dB of the table EVM and OP1dB
within 0.01 dB of the transistors at all five corners (signoff run of
signoff/khumbu.toml).
