Design review of the regulator
==============================

The design review of the regulator plan raised thirteen findings. This table gives each one in the project's terms, the fix the plan took, and the bench, test or run that covers it in this repository. Where the covering part is not built yet, the row says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A limiter on nfet_g5v0d10v5 drops 0.72 V at 4 mA (ss, 85 C), so VOUT cannot reach 1.0 V from VIN = 1.5 V. sg13_hv_nmos drops as much.
     - serious
     - The SKY130 limiter M00 is the native nfet_03v3_nvt (3 mm, L = 0.5 um). SG13G2 runs without a limiter.
     - Load and line benches at ss_hot, which print VREG at 4 mA (``vreg_4m_v``, ``vreg_1v5_v``). The limiter study of every candidate is not written yet.
   * - F2
     - A pass device widened for the slow and cold case still carries 4 mA when halved, so the halved-device fault escapes.
     - serious
     - MP is sized at ss, 85 C, VIN = 1.5 V with VG at the floor of the output stack, plus 30%, and is never narrowed to catch a fault.
     - In part. The sizing is in the first-cut notes (SKY130 first cut, pass device). The halved-device fault and the crossing study are later work.
   * - F3
     - Nothing computes the offset budget, and the sinks count several times over in the offset variance.
     - serious
     - Pelgrom coefficients in the device tables and an offset sum in the engine. Sinks long and in moderate inversion.
     - In part. The dc bench runs 40 fixed-seed mismatch samples in sign-off. The tables and the engine are later work.
   * - F4
     - Equation (9) of the paper taken as written predicts a DC gain 4 dB to 12 dB high, and the thick cascodes have a large body effect.
     - serious
     - One folding-node resistance throughout, gmb in every cascode, and a VSB axis in the tables.
     - Not yet. The agreement test of the engine is later work.
   * - F5
     - The two bench paths draw different mismatch samples, so a sample-by-sample comparison passes or fails at random.
     - serious
     - Compare the mismatch bench by its mean and sigma within the 99% bounds for 40 against 40 samples.
     - Not yet. The CACE path and the comparison are later work.
   * - F6
     - The comparison passed when one path produced no figure.
     - serious
     - Fail on any figure that either path did not produce, and name the path.
     - Not yet. The comparison is later work.
   * - F7
     - A resistor pull-up on VG either spoils load regulation or lets MP turn on early during start-up.
     - serious
     - A PMOS switch (MH) from VREG to VG holds MP off until the bias cell signals ready, then opens and draws no current.
     - In part. The switch and its ready signal are in the schematic (``ldo_hold``, ``ldo_bias``). The start-up bench and study are later work.
   * - F8
     - With VOUT joined to the divider inside the block, a probe at the VOUT pin sees no loop.
     - serious
     - A VSENSE port at the top of R1. Every testbench ties it to VOUT, and the loop bench breaks the loop there.
     - The loop bench, which places its Tian probe between VOUT and VSENSE. Its measurement is held against a hand calculation on a linear stand-in in the bench tests. The Cc fault is later work.
   * - F9
     - A follower rail for the amplifier and bias sits far below the headroom they need at ss, -20 C.
     - serious
     - Limiter in series on the native device, so VREG stays within 0.12 V of VIN. On SG13G2 every device that can see VREG is thick.
     - In part. The dc bench prints the limiter drop (``drop_mv``) at no load, and the load and line benches print VREG at 4 mA. The SOA check with the bias off is later work.
   * - F10
     - With Cc = 5 pF the loop gain at 1 kHz sits about 1 dB inside the PSRR limit.
     - minor
     - Cc at most 3 pF, and gm1 at least 2 pi x 1 kHz x Cc x 200 / beta.
     - The psrr bench at ss_hot. Cc is 2.3 pF.
   * - F11
     - At 0 A the second pole is low and the phase margin is near 25 degrees.
     - minor
     - A stretch row for the phase margin at 0 A.
     - The loop bench at iload = 0. The row is not met yet.
   * - F12
     - A constant-gm bias cell with cascode branches needs about 2.5 uA.
     - minor
     - Budget about 6 uA at tt with the divider, and check the row at fast and hot.
     - The dc bench at every corner. The fast and hot crossing is later work.
   * - F13
     - The device tables in float32 exceed their size budget.
     - minor
     - At most 10 MB, ratios in float16.
     - Not yet. The tables are later work.
