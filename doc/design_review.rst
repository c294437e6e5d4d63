Design review table
===================

The plan was reviewed before any design work. Each finding below has its
failing case, its severity, what was done about it, and the test or run that
covers it. Where the part that carries the test is not built yet, the row
names that part and its line in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - OTA gain of 55.7 dB at ff, 125 C, 3.0 V with L = 0.8 um and 0.1 V
       margins, because gds at low VDS is far above the square-law guess.
     - high
     - Gomtra predicts gain from each device's own gm, gmb and gds at its
       own VDS and VSB (``gomtra/ota.tcl``), sizes at the grid point where
       gain is lowest with a 6 dB margin (``design/ota.tcl``), and lengthens
       the device that raises it most. The pair and loads may not go under
       1 um, and tail, pair and loads keep 0.2 V margins.
     - Row ota_gain on the extracted OTA over the whole grid, binding at
       ff, 125 C, 3.0 V with 66.31 dB (``signoff run
       signoff/sdm.toml``); the planted fault cascode_short fails it. The
       sizer's gain lands within 1.01 % of ngspice on the schematic at all
       42 points (``make proof``, ``gomtra/proof.tcl``), 66.35 dB predicted
       against 66.31 dB at the binding point.
       Table part: the device tables step VDS by 25 mV up to 1 V, and the
       reader interpolates log(gds) at each device's own VDS
       (``doc/device_tables.md``). ``make accuracy`` reads gds/ID within
       0.27 % of ngspice operating points at 400 random biases off the
       grid, and the test built-direct in ``tests/tables.test`` holds one
       bias of each device within 2 %.
   * - DR-2
     - Fixed input common mode leaves the tail 0.24 V at fs, -40 C; supply
       dividers put the tail node at 1.7 V at 5.5 V.
     - high
     - The OTA benches make vcmi, vb1 and vb2 from replicas of the OTA's own
       devices with their sources at the target node voltages, so body effect
       and corner are tracked. Gomtra chooses the targets (vtail, vpair,
       vload) from a VDS budget with body effect at every grid point, at
       3.0 V and at 5.5 V with that supply's output common mode, and
       predicts the levels the replicas make.
     - The sizer's margins and replica levels against ngspice at all 42
       points (``make proof``): margins within 3.1 %, vb1, vb2 and vcmi
       within 0.23 mV. Rows ota_margin (0.16 V at least) and
       ota_cascode_margin (0.08 V at least) on the extracted OTA, from
       ``benches/ota_op.sp`` and ``benches/op_margins.tcl``, with the planted
       faults load_third and tail_node_low. The generator that makes these
       levels is ``unbuilt:cell:bias``.
       Integrator part: Cs and Cd both take vcmo as their reference, so the
       summing nodes settle at vcmi at both supplies with the input at VDD/2
       (``doc/integrator.md``); vcmi and vcmo have 2 pF each inside the cell;
       the DAC window opens 4 ns after ph2, so Cs and Cd do not kick the
       summing node together at 5.5 V. Rows int_vsum_min and int_vsum_room
       (the summing nodes and the shared bottom plates between the rails)
       over the grid on the schematic, ``benches/int_vsum.sp``, held by
       ``make integrator`` until the integrator has a layout
       (``unbuilt:cell:sdm:integrator_rows``).
   * - DR-3
     - The ideal loop alone reads 46 to 47.5 dB at an unlucky offset and
       starting state.
     - high
     - Circuit losses budgeted against an ideal replay printed beside the
       measured SNDR. The replay is ``ideal_loop`` in ``benches/sndr.py``.
     - The ideal loop's own spread, counted as the FFT bench will count it,
       is in ``doc/thesis_numbers.md`` (``python3
       benches/ideal_loop_study.py``, 201 offsets up to 1 % of full scale
       by 8 start states): median 53.51 dB, 5th percentile 50.48 dB, worst
       48.33 dB. Counted with an unweighted fit the same runs read 52.29,
       49.04 and 47.24 dB, close to the figures of the failing case. The
       bench figures come with sdm_fft and the long-record target,
       ``unbuilt:cell:sdm`` and ``unbuilt:bench:fft_long``.
   * - DR-4
     - Dropping bins around the tone loses up to 8.7 dB on one record.
     - medium
     - Fit and subtract DC and tone, window the residual, sum with the signal
       bins (``benches/sndr.py``). See also R2-4 and R3-5 below.
     - ``tests/test_sndr.py`` (``python3 -m unittest discover -s tests -p
       'test_*.py'``): noise placed in bins 5 to 9 around the tone is
       counted, and a sine plus white noise of known power reads within
       0.2 dB of the hand calculation. The bench that runs the post-script
       comes with ``unbuilt:cell:sdm``.
   * - DR-5
     - .noise through a fully-on 5 V switch is NaN or 14 to 80 % of kT/C.
     - medium
     - Switches replaced by their on-resistance in the .noise deck.
     - ``unbuilt:bench:noise``.
   * - DR-6
     - The CMFB loop bench has floating nodes and no real operating point.
     - medium
     - Node voltages from a settled transient, pinned by DC-only elements.
       The OTA step bench avoids the same trap with a reset switch that holds
       the summing nodes at vcmi until 2 ns. ``benches/cmfb_loop.tcl`` clocks
       the integrator for 32 periods, holds it in phase 2, reads the outputs,
       summing nodes and load gates, pins them through 1 GH inductors (each
       pin must carry under 1 nA at the operating point) and takes Tian's
       two injections at the load gates. A common-mode step in the same held
       phase gives a time constant to compare with 1/(2 pi cm_ugf).
     - Row cm_pm (45 degrees at least) over the grid on the schematic, held
       by ``make integrator`` until the integrator has a layout
       (``unbuilt:cell:sdm:integrator_rows``); the step's time constant
       against the probe's unity-gain frequency, printed as cm_tau_ratio at
       every point; ``tests/cmfb_loop.test``.
   * - DR-7
     - A start-up branch that never conducts passes a t90 taken against the
       settled value.
     - high
     - t90 against the design current; the whole run length when never
       reached; a planted start-up cut.
     - bias_start and ``unbuilt:fault:startup_cut``, with
       ``unbuilt:cell:bias``.
   * - DR-8
     - ngspice reads res_xhigh_po flat over temperature.
     - high
     - An own check with the kit's coefficients applied. The resistor table
       it rests on is built.
     - ``doc/resistor_tc.md`` (``tclsh tables/resistors.tcl
       doc/resistor_tc.md build/tables``, regenerated and compared in CI):
       res_xhigh_po, 1 x 20 um, reads 42.391, 42.396 and 42.368 kohm at
       -40, 27 and 125 C in ngspice, where its model card gives 1.177 and
       0.784 of the 27 C value; res_high_po follows its card. The tests are
       in ``tests/resistors.test``. The check itself is
       ``unbuilt:check:bias_tc``.
   * - DR-9
     - An ideal-mirror beta multiplier spreads 4.2 to 1 over the grid.
     - high
     - Budget first, weak-inversion core, three recorded attempts. See also
       R2-1 below.
     - ``unbuilt:study:bias_attempts``.
   * - DR-10
     - With one capacitor for input and DAC, an opened plate gives the same
       bitstream.
     - medium
     - Separate Cs and Cd.
     - ``unbuilt:fault:sampling_cap_open``.
   * - DR-11
     - A halved tail still settles inside 30 ns, and a split tail lets the
       CMFB restore the current.
     - high
     - CMFB drives the PMOS load gates (port cmfb) and the tail is one device
       mirrored from ibias (``cells/ota.spice``), so the OTA's current is the
       mirror's. Gomtra sizes the tail as the least current that settles in
       25 ns (30 ns less 20 %) at 90 % of its design value, at the slowest
       grid point, so there is no more margin than that.
     - Row ota_settle over the grid, and the planted fault tail_halved
       (``tests/faults/tail_halved.patch``, on ``cells/ota_sizes.tcl``),
       which the faults check of ``signoff run signoff/sdm.toml`` catches at
       43.92 ns (ss, capacitors high, 125 C, 3.0 V, extracted).
   * - DR-12
     - 128 ones read -4096 in a 13-bit decimator.
     - medium
     - 14 bits.
     - ``unbuilt:digital:decimator``.
   * - DR-13
     - About 180 core-minutes of CI on 2 cores.
     - high
     - A budget in core-minutes, measured at each landing.
     - The CI step times in each landing's closing note; ``.ci/run`` prints
       the run's minutes on its last line.
   * - DR-14
     - At 60 dB the static error is 0.15 %, so settling to 0.1 % of the ideal
       value never ends.
     - low
     - Settling is measured against the run's last sample
       (``benches/settle.inc``).
     - ``tests/benches.test`` (cases in ``tests/cases/settle_*.sp``) and row
       ota_settle.
   * - DR-15
     - A top-plate driver that leads its early phase kicks a floating bottom
       plate past a rail.
     - low
     - Early phases rise no later than their phases on the extracted drivers.
       At the pins (``benches/phases.inc``) ph1e and ph2e lead their phases
       by 0.5 ns, because a phase-2 NMOS to vss conducts at a lower gate
       voltage than the bottom-plate NMOS at vcmi, and the pins keep 2.5 ns
       between phases so that 2 ns remain after the drivers' inverter.
     - Rows int_rise_lead, int_fall_lead (0 ns at least) and int_gap (2 ns
       at least) from ``benches/int_edges.sp`` and ``benches/edges.inc``,
       which time every switch where its resistance crosses 20 kohm, on
       copies of the switches (``benches/int_monitors.inc``) whose gates
       follow the cell's own gate nets, over the grid on the schematic,
       held by ``make integrator``; the extracted drivers come with the
       modulator's layout (``unbuilt:cell:sdm:integrator_rows``).
       ``tests/benches.test`` checks the measure on stand-in switch currents
       that cross 20 kohm early or late by known amounts.
   * - DR-16
     - SNDR never ran at fs, -40 C, 3.0 V, nor at 5.5 V on three process
       corners.
     - low
     - Seven corners; a crossings run outside CI.
     - ``unbuilt:study:crossings``.

Second review
-------------

The second review found four cases by reading the plan. Each was checked with
the shortest run or calculation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - With the resistor alone at its high corner, a 1/R core gives 1/1.15 =
       87 % of the design current, below the 90 % that bias_startup asks.
       An ngspice operating point of res_xhigh_po, 1 x 20 um, reads
       42.40 kohm at the nominal corner and 48.75 kohm at the high one, so
       87.0 %.
       The two bias rows together allow 0.90 to 1.25 of one design value, and
       the untrimmed resistor already takes 1.15/0.85 = 1.35 of that 1.39.
     - high
     - Not built. The bias generator's rule: budget the tail current at
       -10/+25 % of one design value over the whole grid, and choose a core
       whose current does not follow the resistor's full tolerance.
     - ``unbuilt:cell:bias:startup_budget`` in ``signoff/pending``.
   * - R2-2
     - With the output common mode fixed at 1.75 V, the integrator's
       ±0.94 V per side at 5.5 V takes the low output to 0.81 V and the NMOS
       cascode out of saturation. The decks of ``signoff sim
       signoff/sdm.toml ota_swing --schematic --at vdd=5.5``, rerun with the
       reference held at 1.75 V, read 41.7 dB of gain at tt and 45.1 to 45.6 dB
       at ff_cold_high, ss_cold_low and fs_cold_low; at sf_hot_high the
       output never reached the swing.
     - high
     - The output common-mode reference rises with the supply, 1.75 V +
       0.5 (VDD - 3.0 V), 3.0 V at 5.5 V (``design/ota.tcl``). The same run
       then reads 70.6 dB or more at every corner.
     - Own row ota_swing_gain, 60 dB at least at 0.341 VDD differential,
       over the whole grid. The sizer checks the cascodes' margins with the
       outputs at vcmo -/+ 0.1705 VDD at every grid point and sizes vpair
       and vload for them; its prediction lands within 3.1 % of
       ota_op on the schematic (``make proof``), and row ota_cascode_margin
       holds 0.08 V after extraction. The generator must make this
       reference: ``unbuilt:cell:bias:vcmo_supply``.
   * - R2-3
     - The bitstream's mean is vin/VDD, so ripple on VDD multiplies the
       signal: 100 mV at 100 kHz with a -3 dBFS DC input leaves 71 mV at the
       input, 3 dB of rejection. An ideal 1-bit first-order loop in numpy
       (65536 samples, 3.0 V, that input and ripple) leaves 87 mV, 1.2 dB. A
       zero or a 43.75 kHz input hides it.
     - high
     - Not built. sdm_psrr must also run with a -3 dBFS DC input; the DAC
       needs a reference that rejects ripple, or the psrr row stays pending
       with that figure.
     - ``unbuilt:stretch:psrr:dc_input``.
   * - R2-4
     - The SNDR sum starts at bin 2. After the DC fit, a Hann-windowed real
       tone at bin 1 leaves 44 %, 44 % and 11 % of its power in bins 0, 1
       and 2 (numpy, 2048 points), so the sum sees a ninth of an idle tone.
       Noise at -48.5 dBc plus such a tone at -51 dBc is a true 46.6 dB that
       reads 48.2 dB.
     - medium
     - The FFT post-script ``benches/sndr.py`` sums bins 0 to 15 whole and
       bin 16 at a weight of 0.62 after the fit of DC and tone.
     - test_sndr.ErrorTones in ``tests/test_sndr.py``: the failing case
       (noise at -48.5 dBc, a bin-1 tone at -51 dBc, 46.56 dB averaged over
       the tone's phase) reads 46.32 dB in cosine phase and 46.80 dB in sine
       phase, where a sum from bin 2 reads 48.3 dB. The post-script is not
       yet run by a modulator bench, so ``unbuilt:cell:sdm:fft_bins``
       stays.

Third review
------------

The third review read the changed plan after the OTA landed. Its cases are
entered here as the parts that carry them are built.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-3
     - ota_step feeds an ideal 25 uA, so the settling row never sees the
       bias generator at its low corner; at 90 % of 150 uA the extracted
       first OTA reads about 25 ns.
     - high
     - Gomtra sizes the tail for settling at 90 % of its design current
       (``tail_floor`` in ``design/ota.tcl``) and predicts both figures at
       every grid point (settle_floor_ns and settle_ns in
       ``cells/ota_predictions.csv``).
     - The sizer's settle_ns lands within -0.6 to +2.6 % of ota_step on
       the schematic at all 42 points (``doc/ota_sizing.md``). Benches that
       take the tail current from the generator come with
       ``unbuilt:cell:bias``.
   * - R3-4
     - A requirement no size can meet stops a sizer that treats it as an
       error, so CI fails and the unmet row can never be recorded.
     - high
     - Input errors stop the sizer (exit 2, one line naming the input, the
       grid point and the figure). A miss writes the best sizes, marks
       ``miss.REQUIREMENT.FIGURE`` with the best figure and its point in
       the prediction table, and exits 1 unless ``known_misses`` names it
       with a reason that stands in ``signoff/pending``.
     - ``tests/sizer.test``: miss-impossible, miss-just-past,
       miss-just-inside, miss-known and miss-known-not-pending, and the
       error cases error-unknown-device, error-nokit,
       error-missing-corner, error-missing-temperature, error-garbled-row
       and error-out-of-range.
   * - R3-5
     - Bin 16 spans 96.9 to 103.1 kHz, where first-order shaped noise rises
       as f squared, so counting it whole reads 0.2 to 0.4 dB more noise
       than the 0 to 100 kHz band holds.
     - medium
     - Bin 16 is counted at a weight of 0.62, calibrated on shaped noise of
       known band power. The fit of DC and tone weights the record's first
       and last 20 samples with a raised cosine; an unweighted fit lets the
       loop's large out-of-band noise leak into the fitted tone, and with it
       half weight on bin 16 read +0.36 dB, past the 0.2 dB limit.
     - test_sndr.ShapedNoise in ``tests/test_sndr.py``: 4000 records read
       +0.017 dB with the weight and +0.32 dB with bin 16 whole. The
       calibration over 200000 records (``python3
       benches/ideal_loop_study.py``) leaves +0.001 dB; see
       ``doc/thesis_numbers.md``.

Fourth review
-------------

The fourth review ran the tables, the sizer and the integrator against
requirement sets the sizer had not seen and against second simulations.
The sizer's half of its findings came first; the integrator's half (R4-4's
integrator rows, R4-5 to R4-8 and R4-15) came with the integrator's repair.
The integrator's figures below are from ``make integrator JOBS=8`` and
``make integrator-faults JOBS=8`` at 49ab075, 42 points on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The 5 V devices draw an impact-ionization current from drain to
       bulk that the model's gds leaves out. With long cascodes at 5.5 V
       the predicted gain was up to 2.8 dB high, and a set asking for more
       gain than the devices give got sizes predicted at 79.8 dB that read
       42.5 dB at ss, 125 C, 5.5 V.
     - high
     - The tables record ISUB_ID and its slope GSUB_ID in columns of their
       own, on a VDS grid of 100 mV from 1.1 to 4.0 V, and the reader gives
       ISUB_W and GSUB_W (``doc/device_tables.md``). Every output
       conductance in ``gomtra/ota.tcl`` carries each device's gsub. The
       sizer lengthens a device only where that raises the least gain over
       the points, because at 5.5 V a longer cascode can lower it.
     - Tests built-gsub-nfet_g5v0d10v5, built-gsub-pfet_g5v0d10v5 and
       built-isub in ``tests/tables.test`` (within 0.2 % of a 1 mV
       difference in ngspice where gsub exceeds gds). The proof on the
       long-cascode set, cascodes of 1 and 2 um only (``make proof``):
       gain within 1.23 % of ngspice at all 42 points, and the sizer now
       predicts the set's gain miss at 5.5 V (66.9 dB) where the schematic
       reads it.
   * - R4-10
     - The first fix put gds + gsub into the cascode's own resistance,
       where the cascode multiplies it; on the committed OTA's NMOS side
       at ss, 125 C, 5.5 V that read 2.79 times too low.
     - high
     - The substrate current flows to the bulk, AC ground, so the lower
       device's gsub adds to its gds and the cascode's sits across the
       output: Gout = gsub3 + 1 / (r1 + r3 + (gm3 + gmb3) r3 r1).
     - Tests half-stack-nmos and half-stack-pmos in
       ``tests/ota_model.test``: the half stacks of the committed sizes at
       ss, 125 C, 5.5 V with the output at the swing's edge, against a DC
       sweep, within 5 % (NMOS +1.1 %, 3.7 times too low without gsub,
       printed by a one-off run of the test's procedures).
   * - R4-2
     - The settling prediction added the switch's RC to the time as a
       delay, +8.8 % to -8.4 % off between 1 ohm and 2 kohm.
     - medium
     - ``gomtra/settle.tcl`` steps the step bench's half circuit with each
       switch in series with its capacitor, so the resistance slows the
       charge transfer with Cs and Cd.
     - Tests settle-no-switch, settle-switch-small and
       settle-switch-dominates in ``tests/settle.test`` against the one-
       and two-pole step responses. The proof's settling of the real step
       within 10 % on all four requirement sets, the heavy load among them
       (-7.69 % at ss, 125 C, 5.5 V, ``make proof-sets``).
   * - R4-3
     - Phase margin predicted 81.9 degrees against 71.1 in ngspice, and
       65.9 against 42.7 with 2 um cascodes; no row read phase margin.
     - high
     - The cascode-source pole takes every capacitance on its node, the
       cascode's as its source sees it (CSS_W), and two right-half-plane
       zeros enter: the pair's drain-gate coupling (CDG_W) and the
       cascode's drain-source coupling (CDS_W). Phase margin is a
       requirement of ``design/ota.tcl`` (60 degrees plus 5), which the
       sizer holds in its pair and length choices, and the row ota_pm
       holds it after extraction.
     - Row ota_pm over the grid on the extracted OTA (70.55 degrees at fs,
       -40 C, 3.0 V, ``signoff run`` in the CI run of this landing). The
       proof's phase margin within 1.09 degrees on all four sets (``make
       proof`` and ``make proof-sets``). Tests phase-just-past, phase-just-inside and the worst
       pick in both orders in ``tests/ota_model.test``; capacitance-ac and
       built-cdg in ``tests/tables.test`` for the new columns.
   * - R4-4
     - The sizer sized and the step bench tested a 1 V step, where the
       integrator makes 1.88 V at 5.5 V; a 1.88 V step with bias at 90 %
       did not settle within the phase.
     - high
     - ``design/ota.tcl`` sizes the integrator's largest step, 0.341 VDD,
       at 90 % of the tail current with the whole output-load budget. The
       step bench runs it out from balance and back after the locked 1 V
       step, in the same run, with the mirror fed 90 % by ``alterparam``.
       The tail grows from 131 to 200 uA. The halved-tail fault now aims
       at this row. In the integrator, int_settle integrates the loop's
       largest step, (Cs/Ci)(1.707 VDD) = 0.244 VDD with Ci at seven
       units, with input and DAC adding in one phase 2 and the DAC
       reversing it in the next, at 90 % of every bias current
       (``alterparam`` on ibias_share and replica_share), with the
       comparator's input and the wiring (100 fF a side) beside the CMFB,
       at both ends of the input common mode.
     - Row ota_settle_real over the grid on the extracted OTA (25.56 ns at
       ss, 125 C, 5.5 V); the fault tail_halved fails it with 44.13 ns
       (``signoff run`` in the CI run of the sizer's landing). Row
       int_settle: 25.44 ns at ss_cold_low, 125 C, 5.5 V, low end of the
       input common mode, adding step (the reversal 16.06 ns there). Tests
       steps-known, steps-high-slower, steps-low-slower and steps-band-*
       in ``tests/benches.test``.
   * - R4-5
     - s2, a single NMOS near vcmi, reads 0.79 to 16.5 kohm between 1.50
       and 1.70 V at fs, -40 C, 3.0 V; the summing node's level follows the
       input's common mode and the switches' own charge.
     - high
     - s2 is a transmission gate (five NMOS and three PMOS fingers, with
       an inverter on ph2e), sized by Gomtra over the summing node's range,
       which it works out from the charge balance over the input common
       mode, VDD/2 +/- 0.3 V, and the charge s1 and s2 leave each cycle
       (``doc/switch_sizing.md``). A lower vcmi was the option without a
       device; it needs 130 mV at fs, -40 C, which takes the tail under its
       margin. s1 stays three NMOS fingers at vcmi. int_settle and int_vsum
       run both ends of the input common mode.
     - s2's worst on-resistance 1243 ohm at fs_cold_low, -40 C, 3.0 V
       (``make sizes``); int_settle and int_vsum over the grid (figures
       under R4-4 and R4-7). The summing node's predicted level against a
       scratch transient within 7 mV (``doc/switch_sizing.md``). Tests of
       the range and the transmission-gate choice in
       ``tests/switches.test``.
   * - R4-6
     - The DAC switched Cd to vdd and vss, so no bench could ripple the
       supply and the reference apart.
     - medium
     - The integrator has the pins vrefp and vrefn; s6 and s7 switch Cd to
       them, with their bodies on vdd and vss. Every bench ties them to
       the rails.
     - Netlist tests ports and reference-switches in
       ``tests/integrator_netlist.test``. sdm_psrr, which ripples them
       apart, comes with the modulator (``sdm:spec:*`` in
       ``signoff/pending``).
   * - R4-7
     - When the DAC reversed the input's step, the 4 ns DAC lag let the
       output run to 0.557 VDD differential at 3.0 V, and the CMFB's
       common mode sat above vcmo, where the OTA's swing rows check
       0.341 VDD with an ideal common mode.
     - high
     - Ci is seven units (Cs/Ci = 1/7), so the loop's largest output is
       0.244 VDD and 0.048 VDD a side stays for the common mode and the
       reversal. The DAC window opens 2.5 ns after ph2, not 4. c4, which
       joins Cr to the load gates, is one finger: its charge on the gates
       reached the output common mode as that charge over Cc and took it
       0.35 V down in phase 1 at fs, -40 C, 5.5 V. The row int_swing_room
       holds each output inside vcmo +/- 0.1707 VDD, common mode included,
       in both phases and up to the reversal's DAC edge.
     - Row int_swing_room: 0.038 V at ff_hot_low, -40 C, 3.0 V, low end
       of the input common mode. The attempts on the way are in
       ``doc/integrator.md``. Tests steps-room-* and steps-*-kick-* in
       ``tests/benches.test``.
   * - R4-8
     - int_rise_lead read the edges at half the supply, where s1 conducts
       only at ph1e = 2.69 V at ss, -40 C, 3.0 V.
     - medium
     - int_edges carries a copy of every switch (``benches/int_monitors.inc``,
       written from the sizes) and reads each on and off where its
       channel current passes 20 kohm, at the ends of its node's range.
       The clock generator's timing row takes the lead it measures.
     - Rows int_rise_lead 0.198 ns at fs_cold_low, -40 C, 3.0 V,
       int_fall_lead 0.759 ns at ss_cold_low, -40 C, 3.0 V, int_gap
       2.160 ns at sf_hot_high, 125 C, 5.5 V. Tests edges-* in ``tests/benches.test`` and
       ``tests/int_monitors.test``.
   * - R4-15
     - Random mutants of the sizes: Ci cut to three units and Cr cut to
       one passed every row, and cmfb_loop's common-mode offset had no
       row.
     - high
     - The row cm_offset holds cmfb_loop's offset within 0.048 VDD, the
       room that Ci leaves a side (R4-7). Ci and Cr cut are planted
       faults on the sizes, run on the schematic by ``make
       integrator-faults`` from ``[[fault]]`` entries in
       ``signoff/integrator.toml``.
     - Row cm_offset: 0.019 VDD at ff_hot_low, 125 C, 3.0 V. Faults
       ci_cut (int_swing_room -0.843 V at fs_cold_low, -40 C, 5.5 V, 42
       points missed) and cr_cut (int_swing_room -0.096 V at the same point, 11 points
       missed). cm_offset does not see the Cr
       cut (-0.020 to +0.029 VDD at the 37 points where it measures). Tests in
       ``tests/integrator_faults.test``.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - Floating plates of Cs, Cd and Cr pass vdd, further at cold corners.
       At 5.5 V the NMOS of s3 and s7 then get more than 5.5 V from gate
       to drain.
     - high
     - Not built.
     - ``unbuilt:cell:sdm:top_plates`` in ``signoff/pending``.
