// Memoryless complex-envelope model of khumbu-driver, from the differential source EMF to rf_out.
`include "disciplines.vams"
`include "constants.vams"

module khumbu_pa(iin, qin, iout, qout);
    inout iin, qin, iout, qout;
    electrical iin, qin, iout, qout;

    // AM-AM
    parameter real g0 = 4.0 from (0:inf);         // small-signal gain, rf_out peak over source EMF peak
    parameter real dip = 0.0 from [0:1);           // early class-AB compression, fraction of g0
    parameter real adip = 0.2 from (0:inf);        // V, its knee
    parameter real expand = 0.0 from [0:inf);      // gain expansion as conduction narrows, fraction of g0
    parameter real aexpand = 0.4 from (0:inf);     // V, its knee
    parameter real asat = 0.5 from (0:inf);        // V, drive at the compression knee
    parameter real sharpness = 3.0 from [1:inf);   // Rapp exponent of the knee

    // AM-PM
    parameter real lead = 0.0;                     // deg, phase lead, growing with drive power until the knee
    parameter real lag = 0.0;                      // deg, phase lag reached in compression
    parameter real alag = 0.5 from (0:inf);        // V, its knee

    real drive2, knee, gain, phase;

    analog begin
        // Squared drive amplitude keeps every derivative finite at zero drive.
        drive2 = V(iin) * V(iin) + V(qin) * V(qin);

        knee = pow(1.0 + pow(drive2 / (asat * asat), sharpness), -0.5 / sharpness);
        gain = g0 * knee * (1.0 - dip * drive2 / (drive2 + adip * adip)
                                + expand * drive2 / (drive2 + aexpand * aexpand));
        phase = `M_PI / 180.0 * (lead * drive2 / (asat * asat) * knee * knee
                                 - lag * drive2 * drive2 / (drive2 * drive2 + pow(alag, 4)));

        V(iout) <+ gain * (V(iin) * cos(phase) - V(qin) * sin(phase));
        V(qout) <+ gain * (V(iin) * sin(phase) + V(qin) * cos(phase));
    end
endmodule
