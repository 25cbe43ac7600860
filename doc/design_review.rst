Design review of the regulator
==============================

The design review of the regulator raised thirteen findings. This table gives each one in the project's terms, the fix taken, and the bench, test or run that covers it in this repository. Where the covering part is not built yet, the row says so, and the item stands in ``signoff/pending``.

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
     - In part. ``godwit size`` sizes MP at ss_hot for 4 mA x 1.3 with VG at 0.35 V (2580 um, ``doc/sky130/sizing.md``). Its report puts the output branch's own floor at 0.444 V at ss_hot, above those 0.35 V (``godwit:sizing:f2_floor``), and shows that MP cannot carry 4 mA at the slow and cold crossing. The halved-device fault is planted and not caught: half of MP gives load_reg 2.40 mV at ss_hot against 5 mV (``ldo_sky130:faults:halved_pass``, ``doc/sky130/faults.md``). The crossing study is later work.
   * - F3
     - Nothing computes the offset budget, and the sinks count several times over in the offset variance.
     - serious
     - Pelgrom coefficients in the device tables and an offset sum in the engine. Sinks long and in moderate inversion.
     - The tables carry Pelgrom coefficients and ``godwit size`` widens the pair until its offset sum meets the budget. The model's VOUT sigma of 4.14 mV at tt agrees with the 4.13 mV of the 40 extracted samples in sign-off (``doc/sky130/sizing.md``).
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
     - The start-up bench in sign-off (10 us ramp at 0 A) and the start-up study (``make startup``, ``doc/sky130/startup.md``): at every corner, with ramps of 100 ns, 10 us and 1 ms at 0 A and 4 mA, the hold is asserted, MP carries at most 0.1 uA before the bias is ready, VOUT is below 0.1 V when the hold opens, and MH carries at most 0.1 pA afterwards.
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
     - The psrr bench at ss_hot and ``godwit size``, which puts as many units on CCN and CCP as F10 allows: 2.88 pF at tt, with gm1 at least 1.08 times the bound at every corner and crossing (``doc/sky130/sizing.md``). After extraction psrr_1k is -42.9 dB at ss_hot against -40 dB (``signoff run signoff/ldo_sky130.toml`` in ``.ci/run``). The hand-sized second cut had 3.75 pF and gave -42.7 dB, so at ss_hot the row is not set by the loop gain at 1 kHz alone.
   * - F11
     - At 0 A the second pole is low and the phase margin is near 25 degrees.
     - minor
     - A stretch row for the phase margin at 0 A.
     - The loop bench at iload = 0. With the compensation that F10 allows, the extracted margin is 35.5 degrees at tt, 37.7 at ss_hot and 33.0 at ff_cold (the same sign-off run), down from 44.1 to 49.5 for the second cut, so the row is missed (``godwit:stretch:phase_margin_no_load``). F10 holds the crossover at 200 kHz or more, and MP's pole at 0 A lies near it.
   * - F12
     - A constant-gm bias cell with cascode branches needs about 2.5 uA.
     - minor
     - Budget about 6 uA at tt with the divider, and check the row at fast and hot.
     - The dc bench at every corner and the sizing report at the crossings. Iq is 8.66 uA at tt and 9.42 uA at ff_cold after extraction (the same sign-off run), within the 10 uA row, and 7.67 uA at the fast and hot crossing in the sizing report. The budget of about 6 uA at tt is missed by the 2.6 uA of the minimum load and the release booster (``godwit:sizing:f12_iq``).
   * - F13
     - The device tables in float32 exceed their size budget.
     - minor
     - At most 10 MB, ratios in float16.
     - ``tables/`` holds every quantity in float16, packed with LZMA, 8.75 MB for the eleven devices (``make tables``, ``doc/tables.md``). The thick devices stop at 2.0 V to stay inside the budget (``godwit:tables:rated_range``).

Cases found after the first cut
-------------------------------

A second reading raised three more cases. Cases G1 and G3 were confirmed by a transient probe of the first-cut schematic netlist at ss_hot (ngspice 45, ideal current load, 50 pF, 100 ns edges, run by hand outside sign-off): VOUT rose 501 mV when 4 mA fell to 0, up to VREG, and first came back to 1.0 V about 57 us later. It then rang, 52 mV below and 27 mV above its final value, and was still 10 mV away 80 us after the step. It dipped 662 mV when 0.4 mA rose to 4 mA. Case G2 concerns the SG13G2 port, which is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - When 4 mA falls to 0 in 100 ns, VOUT rises by several hundred millivolts, and afterwards only the divider and the slow amplifier bring it back. No bench looked at it.
     - serious
     - An ``unload`` bench with the project's own binding rows ``unload_overshoot`` (at most 200 mV) and ``unload_recovery`` (at most 20 us), and a path that discharges VOUT after a release.
     - ``benches/unload.sp`` with the binding rows ``unload_overshoot`` and ``unload_recovery`` at every corner. The second cut meets them after extraction (142 mV to 182 mV, 8.0 us to 9.3 us, ``signoff run signoff/ldo_sky130.toml`` in ``.ci/run``) with a capacitor on the PMOS cascode source, a release booster on VG and a 2 uA minimum load (``doc/sky130/transient.md``).
   * - G2
     - Without a limiter on SG13G2, a 100 ns VIN ramp from a discharged state can put 1.9 V across a thin input device and a thin sink before the bias starts. A check of the settled operating point misses it.
     - serious
     - The SOA check reads every time point of the start-up ramps and load steps, not only the operating point. Where a rating is exceeded, the device is made thick or the tail is held off until the sinks conduct.
     - ``make soa`` (``godwit soa``) reads every thin-oxide device of the SKY130 regulator in the settled point at 0 and 4 mA, with the bias cell held off, over a 100 ns VIN ramp and over the load step and release, at VIN = 1.9 V and every corner. On the schematic netlist it found that after the VIN ramp VBPC and NRDY rose above VREG, to 2.19 V and 2.12 V. MHC now holds VBPC at VREG until the bias is ready, and MS2 is short, so the worst pair after the ramp is 1.919 V (XMS2 at ff_cold) and every state, the load sequences included, stays within 1.95 V (``doc/sky130/soa.md``). The SG13G2 port is not built (``godwit:soa:sg13g2``, ``ldo_sg13g2:*``).
   * - G3
     - A 0.4 mA to 4 mA step in 100 ns dips VOUT by several hundred millivolts, because the 1 uA amplifier moves the gate of MP by only tens of millivolts in that time.
     - serious
     - A fast path to VG that acts only during a step, within the Iq row.
     - ``benches/step.sp`` with the stretch rows ``step_droop`` and ``settling``. A capacitor on the NMOS cascode source cut the extracted dip (``signoff run signoff/ldo_sky130.toml`` before and after the second cut) from 490 mV to 659 mV down to 230 mV to 286 mV, so ``step_droop`` is still missed and stands as ``godwit:stretch:step_droop``. ``settling`` is met (1.7 us to 2.8 us).

Cases found after the sized second cut
--------------------------------------

One reviewer worked the sized block through the crossings that the specification's ranges allow and through load sequences, and a second reading checked the tables and the loop engine against their own ngspice decks. The locked limits now hold the four crossings (ss_cold, ss_hot_low, ff_hot, ff_hot_high) as corners with the rows ``*_crossings`` and ``vout_dc``, and the two load sequences as ``rest_step_droop`` and ``restep_droop``. Cases H1 to H6 are rows of the locked limits that the block does not meet yet, so each stands in ``signoff/pending`` with its figure, and mending them is later work. The figures below are from ``signoff run signoff/ldo_sky130.toml`` on the sizes that the rebuilt tables gave (M1A/B 54 um, M00 2630 um, MP 2580 um), the run that ``.ci/run`` repeats.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At ss, -20 C, VIN = 1.5 V and 4 mA, MP needs VG = 0.157 V, and the output branch stops near 0.28 V with M3B in triode.
     - serious
     - A lower floor of the output branch, and MP sized at the worst crossing. The crossing rows are locked.
     - ``load_reg_crossings``, ``line_reg_crossings`` and ``psrr_1k_crossings`` at ss_cold: 10.35 mV, 10.19 mV and -11.7 dB, listed. ``tests/test_soa.py`` holds every signal-path device in saturation at the three corners and lists the crossings as a miss (XM3B at -89 mV at ss_cold, ``godwit:soa:headroom_crossings``).
   * - H2
     - At ff and 85 C the booster's MU sits in triode and MW sources 0.18 uA to 0.23 uA into VG, so VOUT sits 46 mV to 60 mV low.
     - serious
     - The booster's idle state bounded at every corner. The ``vout_dc`` rows are locked.
     - ``vout_dc`` is met at the three corners (1.78 mV at worst). ``vout_dc_crossings`` (60.9 mV at ff_hot_high) and ``load_reg_crossings`` (11.41 mV at ff_hot_high) are listed.
   * - H3
     - With low passives at ss and 85 C, I0 is 0.78 uA against 0.5 uA, and the minimum load follows it.
     - serious
     - Iq budgeted at its highest.
     - ``iq_crossings`` at ss_hot_low: 12.01 uA, listed. The sizing report now shows every crossing (11.7 uA at ss_hot_low, ``doc/sky130/sizing.md``).
   * - H4
     - 0 A held, then 4 mA in 100 ns: VOUT falls to 0.22 V to 0.41 V.
     - serious
     - The locked row ``rest_step_droop``, at most 400 mV, and the dip booster.
     - ``benches/rest_step.sp``. See case S1 below.
   * - H5
     - 4 mA to 0, 0.2 us to 3 us at 0 A, back to 4 mA: VOUT falls to a few mV, and BX at -0.56 V forward-biases MX.
     - serious
     - The locked row ``restep_droop``, at most 400 mV, and a junction check.
     - ``benches/restep.sp`` and ``make soa``. See cases S2 and S3 below.
   * - H6
     - The halved pass device at the three corners gives load regulation of 2.40 mV, so it is not caught. It gives 52 mV at ss_cold.
     - serious
     - The fault held on ``load_reg_crossings``.
     - Still judged on ``load_reg`` at the three corners, where it gives 2.32 mV at ss_hot with the new sizes, so it stays listed (``ldo_sky130:faults:halved_pass``). It moves to the crossing row once the whole block meets it.
   * - H7
     - A lookup off the VDS grid at 0.07 V to 0.15 V is off by 4.4 % to 13.5 % in gds/ID and up to 10.9 % in Cgd/W.
     - serious
     - Every quantity within 2 % at VDS of 0.05 V to 0.3 V, off every grid axis, on an NMOS and a PMOS of each kit, in weak and moderate inversion, within 10 MB.
     - VDS in 25 mV steps to 0.3 V, stored to nine or eight significant bits (9.40 MB), and neighbouring curves blended at constant VGS - VTH. ``test_lookup_agrees_at_low_vds`` in ``tests/test_lookup.py`` holds 16 points a row against a direct ngspice deck: 1.79 % in gds/ID and 0.92 % in Cgd/W at worst (``doc/tables.md``). At -20 C on SG13G2 gds/ID and Cgd/W reach 2.75 %, a listed miss with three recorded attempts (``godwit:tables:low_vds``).
   * - H8
     - ``godwit.loop`` counts M6's Cgd twice at VG, because Cgg already holds it.
     - minor
     - Count it once.
     - ``make agreement``: at SG13G2, tt, 10 uA the engine now gives 91.17 degrees against ngspice's 91.01 (90.15 before the fix). The PMOS-table fault still fails the agreement, 20 of 36 figures (sign-off fault ``pmos_table``).

A reading of the package found four more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - ``godwit size --budget`` read the crossings of the committed budget, so another budget never moved them.
     - minor
     - The budget given decides the conditions everywhere in the sizing and its report.
     - ``test_a_crossing_of_the_given_budget_moves_the_conditions``, ``test_a_crossing_without_passive_values_fails`` and ``test_the_evaluation_holds_the_given_crossing`` in ``tests/test_size.py``.
   * - K2
     - ``godwit size`` took 132 s on two cores, 94 % of it in scalar table lookups (183.6 s with the seven locked corners and crossings).
     - minor
     - Batch lookups, every load of a corner in one pass, and cached blends.
     - The timed runs in ``doc/sky130/sizing.md`` (Run time), and ``test_a_batch_equals_the_scalar_lookup_point_by_point`` in ``tests/test_lookup.py``. ``make size-check`` in ``.ci/run`` holds the committed sizes.
   * - K3
     - The regulator model depended on the agreement engine, and the Pelgrom sigma, the crossover finder, the strip width parser, ``ROOT``, ``Transistor`` and ``SIGNAL_PATH`` were each written twice or more.
     - minor
     - Devices beside the lookup, the evaluation and the report apart from the sizing rules, one copy of each shared piece.
     - ``godwit/device.py``, ``godwit/evaluation.py`` and ``godwit/response.py``. ``duplicates --change --base 0a4e06e`` finds no repeated code that the change adds.
   * - K4
     - With KLU on a C-extracted netlist VFB settled at -1.7 kV, where the poly resistor model turns negative, and a bench printed figures from that point.
     - serious
     - Every regulator bench voids its run when a net of the block lies outside -0.1 V to VIN + 0.1 V.
     - ``benches/ldo_nets.inc`` and the check in each deck (``doc/sky130/benches.md``). ``test_a_net_outside_the_range_voids_the_run``, ``test_a_net_just_inside_the_range_leaves_the_figures_alone`` and ``test_the_benches_hold_every_net_of_the_schematics`` in ``tests/test_benches.py``.

Causes at the crossings
-----------------------

The review of the sized second cut traced the crossing misses of cases H1 to H3 to three causes, each confirmed by an operating point. The block was then resized by ``godwit size`` at every corner and crossing, and the figures below are from ``signoff run signoff/ldo_sky130.toml`` on the committed sizes (M00 8750 um, MP 7630 um, the run that ``.ci/run`` repeats).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Cause
     - Severity
     - Fix
     - Covered by
   * - L1
     - The output branch can't reach the VG that MP needs at ss_cold (0.157 V at 4 mA), and MP was sized at ss_hot with VG at a fixed 0.35 V.
     - serious
     - Sinks at gm/ID 16 with 0.06 V of headroom, so the floor at ss_cold falls to about 0.25 V. MP carries 4 mA x 1.3 with VG at the model's floor, VFB + VDSAT(M3B), at every corner and crossing, and the widest need sets it (ss_cold). M00 is widened to 8750 um so that VREG at ss_cold rises to 1.434 V.
     - ``load_reg_crossings``, ``line_reg_crossings`` and ``psrr_1k_crossings``: 1.50 mV, 0.35 mV and -41.0 dB at worst, met. The model's floor is held against the bench at ss_cold by ``test_the_model_floor_matches_the_bench_at_ss_cold`` in ``tests/test_floor.py`` (0.272 V against 0.249 V). ``tests/test_soa.py`` holds every signal-path device in saturation at the crossings (least 6 mV, XM5B at ff_hot_high and no load).
   * - L2
     - The release booster leaks into VG when hot: MU sits in triode, BZ stays 72 mV below VREG, and the 60 um of lvt in MW source 0.18 uA to 0.23 uA.
     - serious
     - MZ and MW in pfet_01v8, whose current at that drop is about 1 pA. The sizing solves the idle BZ and bounds MW's current at 10 nA at every corner and crossing.
     - ``vout_dc`` and ``vout_dc_crossings``: 0.74 mV and 0.90 mV at worst, met. ``test_the_booster_idle_state_matches_ngspice`` in ``tests/test_floor.py`` holds the model's BZ drop and MW current at ff_hot_high against ngspice (83.8 mV against 82.9 mV, 1.81 pA against 1.37 pA).
   * - L3
     - Iq tracks the bias unit, which rises to 0.78 uA at ss_hot_low, and the minimum load ML copied it.
     - serious
     - I0 of 0.2 uA with the copies doubled, the cascode bias branches at one unit, ML removed, and the release load MV of 6 units as the idle load. The sizing reports Iq at every condition and holds the highest below 9.5 uA.
     - ``iq_crossings``: 8.84 uA at ss_hot_low, met. The sizing report (``doc/sky130/sizing.md``) gives 8.66 uA there.
   * - L4
     - The halved pass device does not fail load regulation at ss_cold with the lower floor: 0.99 mV on the schematic.
     - minor
     - The fault is held on ``psrr_1k_crossings`` as well, where the halved device gives -36.6 dB at ss_cold.
     - Sign-off fault ``halved_pass_psrr``, caught. ``halved_pass`` on ``load_reg_crossings`` is listed (``ldo_sky130:faults:halved_pass``).
   * - L5
     - With CF across R1 and the Miller capacitance of the wider MP, a tenth of CCN and CCP leaves 50.5 degrees of margin from 10 uA after extraction.
     - minor
     - None in the design, which is not weakened to catch a fault.
     - Listed as ``ldo_sky130:faults:cc_tenth``.
   * - L6
     - The wider MP slows every large move of VG. The load release rose to 210 mV after extraction, start-up took over 80 us, and the step from 0.4 mA dips 412 mV.
     - serious
     - MY at three units of MX, the release load MV on BX, CF of 6 units and CR of 20 units, chosen on the schematic (``doc/sky130/sizing.md``, Choices in the budget).
     - ``unload_overshoot`` 197.5 mV and ``unload_recovery`` 15.9 us at worst, met with little margin. ``step_droop``, ``startup`` and ``area`` are stretch misses, listed.

Load sequences
--------------

The two load sequences of cases H4 and H5 were benched and mended with a booster of the opposite sense to the release booster (``doc/sky130/transient.md``). The figures below are from ``signoff run signoff/ldo_sky130.toml`` in ``.ci/run`` on a clean clone at 72495d9, on the committed sizes, and from ``make soa`` on the same sizes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Case
     - Severity
     - Fix
     - Covered by
   * - S1
     - From rest VG must travel from the 0 A point to the 4 mA point, 0.43 V at tt and 0.49 V at ss_hot, and the amplifier slews it with 1.4 uA. VOUT fell to VSS.
     - serious
     - The dip booster ``ldo_dip``: CD of 30 units into BD, a common-gate MQ whose branch rises by a decade for each 80 mV that BD falls, a mirror onto E against two units of MB1, and MWN pulling VG down with six times the excess. MVB holds the replica bias VB on MQ's gate, because MQ's Cgs otherwise pulled VB down with BD. On the schematic the dip from rest at ss_hot fell from 466 mV to 336 mV when MVB was added.
     - ``rest_step_droop`` (``benches/rest_step.sp``): 316.1, 377.2 and 268.6 mV at tt, ss_hot and ff_cold, met. The stand-in tests in ``tests/test_benches.py`` hold the bench's figure against a hand calculation.
   * - S2
     - After a release the booster leaves VG within 10 mV of VREG, so the return must move VG by about 1 V.
     - serious
     - The same dip booster. Stopping the release booster at the 0 A point was tried and left MP's tail current to lift VOUT by 430 mV to 450 mV after the release, so it was not kept.
     - ``restep_droop`` (``benches/restep.sp``): 301.2, 356.8 and 258.2 mV, met.
   * - S3
     - BX followed VOUT below VSS on both sequences and forward-biased MX's drain by up to 0.58 V, and put up to 2.48 V across MI and MY.
     - serious
     - The dip booster keeps the dip within 0.4 V, and MQC from VREG to BX, gated by the replica node XR, holds BX above VSS.
     - ``make soa`` holds every junction within 0.3 V at every time point of the transient states and the VIN ramps, with tests just past the limit in ``tests/test_soa.py``: the worst is 0.279 V (xamp/XM1A on the fast VIN ramp at ss_cold), and 0.084 V in the load sequences.
   * - S4
     - In the middle of a 100 ns release the release booster lifts VG before the load has gone, VOUT sags, and the dip booster answered the sag and raised the release overshoot by up to 24 mV on the schematic.
     - minor
     - MLK, MLD and MLN hold E down while BZ is low. MLK sits in the booster cell, so that BZ stays local: drawn in the dip cell, BZ's spine ran beside BX's (27 fF) and the extracted overshoot rose to 206.0 mV at ss_hot.
     - ``unload_overshoot`` on the schematic is within 1 mV of the block without the dip booster. After extraction it is 199.6 mV at ss_hot, met with 0.4 mV to spare, and 169.1 mV to 188.6 mV elsewhere.

   * - S5
     - A train of 1 us pulses at 4 mA and 0 A pumped VOUT to VREG at ss_hot.
     - serious
     - MVL, gated by LK, discharges VOUT while the release booster acts.
     - The ``pulse_train_*`` rows. The dip misses at ss_cold (``signoff/pending``).
   * - S6
     - The ratings page held every junction within 0.3 V beyond the states it ran, and the 10 ns figures of the step after a release hid its miss at the crossings.
     - minor
     - Both pages now say what was run.
     - ``godwit:crossings:restep`` in ``signoff/pending``.
   * - S7
     - Holding 0.8 us or less, the pulse train pumps VOUT towards VIN at six corners; holding 0.9 us or less, it fails at ss_cold, where BX falls below -0.1 V and the run voids (sweep at aef659f).
     - serious
     - Not mended; CI runs the worst timing.
     - ``pulse_train_fast_*`` in ``signoff/pending``.

Review of the mended block
--------------------------

The mended block was measured after extraction on a fresh clone, with seeds not used before, through load sequences that its benches did not run, and for the cost of one extracted run. The cases of that review that this repository has mended are below, and the others stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Case
     - Severity
     - Fix
     - Covered by
   * - J6
     - One loop run on the extracted block at tt and 4 mA took 45.8 s, because 1638 of its 1918 devices were the 10 um fingers of M00 and MP, and the sign-off took 30 of the 37 minutes of CI on two cores.
     - serious
     - M00 and MP in fingers of at most 25 um, chosen by a study of 10, 25, 40 and 100 um. The latch-up rules LU.2 and LU.3 bound the finger (27 um passes, 28 um fails), well inside the 101 um that the native device's model cards hold. ``godwit size`` refuses a finger that no model card of the combined library holds. Every device on the release booster's BZ shares one line of the layout, because a wider floorplan gave BZ 25 fF more and the release overshoot 6.5 mV more.
     - The finger study (``doc/sky130/sizing.md``, Finger width of the pass device and the limiter): 937 extracted devices, and on one core 10.1 s against 22.0 s for a loop run and 54.8 s against 95.8 s for an unload run. ``test_a_size_below_the_kit_off_grid_or_off_the_model_cards_fails``, ``test_a_budget_finger_outside_the_model_cards_fails`` and ``test_model_cards_with_a_hole_or_garbled_or_missing_fail`` in ``tests/test_size.py``. The stage times of ``.ci/run`` on two cores before and after are in the README.
