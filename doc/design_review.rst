Design review
=============

This table follows every finding of the design review of the architecture, of its second review, of the review of the five-stage path, of the review of the own layout checks and of the review of the floorplan at the row column's height. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says "open" and names the part that will cover it, and that part stands in ``signoff/pending``.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A six-bit address change draws about 2.1 pC from ``vdd_int`` in 0.5 ns. A filter sized from its time constant alone sags 45 to 350 mV and pushes the SS delay past 600 ps. Benches that start from rest miss the resting drop.
     - Size the capacitor from the worst access charge over a 20 mV sag and the resistor from the time constant. Run a train of accesses before the measured one, print the lowest ``vdd_int``, and compare the simulated sag with Q/C once.
     - Topology and supply filter study, sections Supply filter and Answers to the design review. The chosen five-stage path draws 0.61 pC per six-bit access at SS, so 100 pF sags 5.0 mV at SS and 7.1 mV at FF (run ``filter/c100_r80`` of ``make study`` at the working tree of issue 16), against 6.1 and 7.8 mV for Q/C. The prototype ``delay`` deck runs 16 accesses at the rated 200 MHz first and prints the lowest ``vdd_int``. On every CI run, ``test_supply_figures_match_their_hand_values`` in ``tests/test_study.py`` runs that deck with the kit filter at TT, SS and FF and holds the sag within 0.70 to 1.00 of Q/C and the resting drop within 0.65 to 1.00 of Q x f x R, so that half or twice either figure fails. In the ``make check`` run at the working tree of issue 16 the ratios were 0.868, 0.820 and 0.892 for the sag and 0.764, 0.783 and 0.746 for the resting drop, so no corner is a known miss. Open: the ``delay`` bench on the extracted decoder (``todo:bench-delay``).
   * - R2
     - high
     - At SS with the address edge 1.8 ns into the droop, the drooping address pin costs another 4 to 6% on top of the rail term, 13 to 20% in all.
     - Budget droop as a rail term plus an input term, choose the filter time constant and the stage-1 skew together, and separate the terms with a run whose address drivers sit on an ideal supply.
     - Topology and supply filter study, section Supply filter. With the 8 ns filter the droop increase is 5.1%, 6.2% and 3.7% at TT, SS and FF, of which the rail term is 4.9%, 6.0% and 4.0% (runs ``filter/c100_r80``, ``droop`` against ``droop_rail``, ``make study`` at the working tree of issue 16). The five-stage path feeds each literal driver from the complement pin, and the input term comes out between -0.3% and 0.2%. With the aggressor at zero both decks give at most 0.08% (runs ``check/no_aggressor``). Open: the ``droop`` bench on the extracted decoder (``todo:bench-droop``).
   * - R3
     - high
     - Halving stage 6 adds about 28 ps at SS, so a decoder at the 510 ps target still passes the 600 ps row.
     - Turn the datasheet delay and slew into ``[[goal]]`` bounds at the signed-off figure plus 3%, give the fault one entry on ``spec:delay`` and one on the goal, and compare the faulted delay with tp0 x h / 2.
     - Topology and supply filter study, section Transition classes and the halved driver. On the study netlist the halved driver adds 19 ps at SS (3.7%), about half of tp0 x h / 2 (37 ps), so only a goal at the signed-off figure plus 3% can catch it (run ``fault/driver_halved``). A short deck of the line driver, row gate and wordline driver on ``wl32`` (``study/driver.tcl``, runs ``fault/driver_short``) is the second simulation: ``study/report.py`` holds it within 15% of the study, or within the band of a listed known miss, where the worse edge of the whole path moves from the rise to the fall at SS and FF. The hand value is a listed known miss at every corner, with its reason in the same section. Open: the decoder sign-off and the fault ``final driver width halved``.
   * - R4
     - high
     - Each low-group predecoded line has taps on rows j to j + 56, so its wire is 40 to 43 fF and stage 4 slows by 13 to 18 ps at SS.
     - Carry each group's own wire in the sizing, size stage 4 per group, keep lines that swap on a one-bit change off neighbouring tracks, and pick the worst transitions on the extracted netlist at SS.
     - The sizing part: ``emprow::sizing::decoder`` sizes stage 4 for each group's own line, and the cases ``decoder-low-heavier``, ``decoder-high-heavier``, ``decoder-shared-tail`` and ``decoder-lighter-front`` in ``tests/sizing_test.tcl`` hold it, with the heavier line in either group. ``sizing/rowdec6.tcl`` gives the low line 160 um and the high line 80 um of Metal2 at the measured capacitance of a line between two neighbours. The study netlist places the lines in the track order L0 L3 L5 L6 L1 L2 L4 L7, ``en``, H0 H3 H5 H6 H1 H2 H4 H7, at 0.63 um space, and ``test_line_order_keeps_one_bit_swaps_apart`` in ``tests/test_study.py`` holds the order. The prototype ``delay`` deck times 0 to 63, 0 to 1 and 0 to 8, and the study compares the other classes at SS (Topology and supply filter study, section Transition classes and the halved driver). The worst class found is a swap between neighbouring tracks in both groups (0 to 27), 6 ps slower at SS than the deck's own set, which the prototype deck does not time. The row slice draws the same order (``emprow::tracks``), and ``emprow::check_tracks`` refuses any order with two lines one bit apart side by side (cases ``tracks-order`` and ``tracks-neighbours`` in ``tests/generators_test.tcl``). The predecoders drive their lines onto the same tracks (``emprow::predec``). Open: the choice of transitions on the extracted netlist (``todo:bench-delay``, ``todo:sweep``). On the first assembly of ``emprow_rowdec6`` every track ran the whole 330 um column, the extracted low-group lines carried 74.6 to 83.7 fF of wiring against the sizing's 24.0 fF, the high-group lines 72.2 to 86.8 fF against 12.0 fF, and the prototype ``delay`` deck gave 638.8 ps at SS on the extracted decoder (Topology and supply filter study, section Extracted decoder at SS). Every track still runs the whole column, and on the extracted decoder a six-bit change that swaps neighbouring tracks in both groups (14 to 49) fails the 600 ps row at SS (``emprow:spec:delay``).
   * - R5
     - high
     - 64 full ``wl32`` loads make one bench run 25 to 155 s and a whole sign-off 20 to 78 minutes.
     - Keep the full load only on watched lines and a lumped equivalent elsewhere, set a maximum step in every deck, share one deck between the droop alignments, and time one extracted SS delay run and one whole ``signoff run`` on two cores.
     - The whole ``signoff run`` on two cores is timed for every issue in ``doc/runs.md``. ``wl32_lumped`` in ``spice/wl32.spice`` holds the same charge as ``wl32`` within 2% at every corner, checked by ``sizing/compare.py`` in ``make char``. Every study deck sets a 20 ps maximum step, the four droop alignments share one deck, and ``doc/runs.md`` gives each study bench's run time on one core. On ``emprow_rowdec6`` extracted with resistance and capacitance (10,025 resistors and 11,856 capacitors, 8,238 of the resistors on ``vss`` and ``vdd_int``), ngspice needs about two minutes for the operating point and then advances about 0.75 ns a minute at SS on one core with every wordline on the lumped ``wl32``, so one ``function`` walk of 64 addresses (79.2 ns) would have taken about 105 minutes a corner. The decoder's decks now solve with KLU, and the walk is split into two decks of 38 vectors with a 50 ps maximum step, each about 80 s at SS on one core, and the ``pins`` deck takes about 25 s against 353 s before. ``tests/test_function_bench.py`` runs both decks on the schematic at TT in every CI run. The whole ``signoff run`` with both function decks took 1,149 s on two cores (``doc/runs.md``, section Whole decoder). Open: the ``delay`` bench on the extracted decoder (``todo:bench-delay``).
   * - R6
     - medium
     - CACE reads a result file written by a ``.control`` block, and the sign-off decks have none.
     - Netlist each testbench twice, once as the plain deck and once as the CACE template, and hold ``make cace`` at TT within 1% of ``signoff sim --schematic``.
     - Open: the CACE datasheet (``todo:cace``).
   * - R7
     - medium
     - With taps in every slice pair a deleted guard ring passes a distance rule, and a script that reads N+ from nSD finds nothing in SG13G2.
     - Require exactly one closed p+ ring on ``vss`` and fail on an empty N+, tie or ring set. Cases: no ring, a ring with a 1 um gap, an empty N+ set.
     - ``checks/latchup.py`` takes N+ as Activ not under pSD and fails on an empty N+, substrate tie or well tie set, and under ``--ring`` on anything but one closed p+ ring with contacts and Metal1 on ``vss``. ``tests/test_latchup.py`` holds the cases ``ring_none``, ``ring_gap`` (a 1 um cut through the ring) and ``empty_nplus`` to their lines, beside a ring on ``vdd``, nested rings, a ring without contacts and a ring whose Metal1 is cut. The faults ``guard_ring_deleted`` and ``well_taps_deleted`` run the check on ``emprow_rows8_ring``, and as ``guard_ring_deleted_rowdec``, ``well_taps_deleted_rowdec`` and ``pair_taps_deleted_rowdec`` on ``emprow_rowdec6``, in every ``signoff run``, where taps in every slice pair leave all N+ within the design's tap rule of 4 um once the ring is gone. ``make layout-checks`` runs the check on every listed layout in CI.
   * - R8
     - medium
     - Removing one cut of a two-cut via leaves the wordline connected, so LVS still matches.
     - The patch removes the whole via between the driver output and the wordline pin, and a run confirms that LVS reports the open.
     - The fault ``wl_via_removed`` in ``signoff/emprow.toml`` (``tests/faults/wl_via_removed.patch``) makes a copy of ``emprow::slice`` leave out the two-cut Via1 of row 3 and rebuilds with ``make gds``, and the faults check of every ``signoff run`` requires ``lvs`` to fail on ``emprow_rows8``. In a separate run of the patched generator on the working tree of issue 8, LVS reported that port ``wl3`` lacks the driver's NMOS and PMOS drains and that the driver output is an unmatched net of the layout.
   * - R9
     - low
     - The reference's 664.45 ps uses h rounded to 3.66, so a test held to the exact h fails a correct script.
     - Hold 664.45 ps with h to two decimals and 664.97 ps with the exact h, each within 0.01 ps, and the stage input capacitances within 1e-4 relative.
     - The cases ``reference-delay-two-decimals`` and ``reference-delay-exact`` in ``tests/sizing_test.tcl`` hold 664.45 ps and 664.97 ps within 0.01 ps, and ``reference-input-capacitance`` holds the six capacitances within 1e-4 relative. The cases ``near-past``, ``near-past-below``, ``relative-past`` and ``relative-past-below`` hold values just past each tolerance, which must fail. Both planted sizing faults are caught in ``signoff run``.
   * - R10
     - low
     - NMOS decoupling leaks about 1.6 uA for 50 pF, PMOS about 275 nA, against the 200 nA stretch row.
     - Decouple with PMOS and MIM capacitors and report the filter's leakage apart from the logic's.
     - Topology and supply filter study, section Supply filter. The filter runs measured 0.078 nA/um2 of gate leakage for PMOS and 0.42 for NMOS at TT (``study/filter_devices.tcl``), so the 100 pF chosen first leaks about 570 nA as PMOS capacitors with MIM above them, against about 3 uA as NMOS. That filter's leakage alone is past the 200 nA stretch row. The filter was chosen again from candidates by leakage and area (Topology and supply filter study, section Filter candidates): 70 pF as 1,900 um2 of PMOS under MIM and 29,082 um2 of MIM alone leaks 147.4 nA, and the block 180.7 nA at TT (run ``filter/c70/leakage-tt`` of ``make study-filter`` at the working tree of issue 17). The same run on the study netlist in the layout's form, with the two drawn halves, gives 148.8 nA and 182.1 nA (working tree of issue 18). The ``filter`` bench prints the leakage of the extracted ``emprow_filter_half`` apart from the logic, 74.0 nA at TT. Open: the ``leakage`` bench on the decoder (``todo:bench-leakage``).

Second review of the architecture
---------------------------------

These cases were raised by reading the architecture and the specification. Where the part that a case concerns is not built yet, the case is carried as a rule on the part's pending row. Cases S1 and S4 were each tried with the shortest deck that shows them, at TT, in ``spice/review/``. Cases S2 and S3 are arithmetic on the architecture's own figures and were worked out without a simulation. To repeat a run, copy the kit's ``.spiceinit`` beside the deck and run ``PDK=ihp-sg13g2 ngspice -b DECK`` there.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - medium
     - ``wl32`` holds source and drain of every access device at ``vdd``, so no channel forms. In a real cell one storage node is at 0 V and one access device per cell inverts. The review put the missing load at up to 18 fF. The run ``spice/review/wl32_channel.sp`` gives 23.5 fF for the 64 gates with every node at ``vdd`` and 26.3 fF with one storage node per cell at 0 V, so the case holds but the load grows by 2.8 fF (12%). The rise at the wordline grows from 42.8 to 47.7 ps behind a 7.43 inverter.
     - In each cell of ``wl32``, hold the storage side of one access device at ``vss`` and the other at ``vdd``, with both bitlines at ``vdd``, and size stage 6 from the load measured that way.
     - ``spice/wl32.spice`` holds one storage node per cell at ``vss``. The ``cap`` run of ``make char`` measures 32.84 fF at TT for gates and wire, of which 6.59 fF is wire, which leaves 26.25 fF for the gates, as in the review run. The sizing takes stage 6's load from that figure at each corner.
   * - S2
     - high
     - With 2.1 pC per six-bit change the resting drop at 200 MHz and 80 ohm is 34 mV, not 19 mV, and 80 ohm with 50 pF is 4 ns, not the 7 to 9 ns required. At 160 ohm the drop is 67 mV. A train that alternates addresses 0 and 63 draws the most charge, while a counting train passes. The arithmetic holds.
     - Define the access train as alternating six-bit changes at the rated rate, run until ``vdd_int`` settles, and compute the resting drop from the measured charge with a resistor that meets the time constant.
     - The prototype ``delay`` and ``droop`` decks alternate addresses 0 and 63 every 5 ns for 80 ns, ten time constants of the chosen filter, before any measured access. The measured charge is 0.61 pC at SS, so the resting drop is 7.4 mV at 200 MHz behind 80 ohm (run ``filter/c100_r80``), below Q x f x R (9.7 mV) because it is read just before an access, at the top of the ripple. Open: the benches on the extracted decoder.
   * - S3
     - high
     - The 105 pF that meets the 20 mV sag with 2.1 pC is about 7,350 um2 of PMOS capacitance, which leaks about 590 nA at TT against the 200 nA stretch row. The arithmetic holds.
     - Tabulate leakage and area beside sag in the filter study, and choose the split between MIM and PMOS capacitance and the access charge before layout so that both budgets close.
     - Topology and supply filter study, section Supply filter, tabulates sag, resting drop, area and leakage against capacitance. The five-stage path draws less than half the charge of a six-stage path with the same first stage and skews (0.58 against 1.38 pC at SS, runs ``topology/five_split`` and ``topology/first8_split``), so 100 pF meets the sag budget with margin. Its PMOS capacitors still leak about 570 nA at TT. The candidates of ``make study-filter`` at the working tree of issue 17 tabulate leakage and area for PMOS under MIM and MIM alone, and the chosen 70 pF filter leaks 147.4 nA in its 1,900 um2 of PMOS, 180.7 nA with the logic (Topology and supply filter study, section Filter candidates). Open: the leakage bench on the decoder (``todo:bench-leakage``).
   * - S4
     - medium
     - The ``glitch`` bench tries at most 30 ps between address groups. On a change from 0 to 9 with the high-group line falling later than the low-group line rises, the run ``spice/review/skew_glitch.sp`` (predecoded lines with 60 ps ramps, row gate of size 2.03, driver of size 7.43) keeps the unselected wordline under 10% of ``vdd`` up to about 62 ps of skew with the early line at the top of the NMOS stack, and up to about 70 ps with it at the foot. At 150 ps the wordline pulses to 89 to 94% of ``vdd``. The limit follows the slew of the predecoded lines. The opposite order gives no pulse.
     - State the largest skew across all twelve address pins for which the glitch figure holds, in the port table and the datasheet, choose the row gate's stack order with it, and bench that skew.
     - The row gate takes ``en`` next to ``vss``, the high-group line in the middle and the low-group line next to the output. On the chosen design with its kit filter the glitch is 0.7% at 30 ps of skew, 2.0% at 40 ps, 11.4% at 50 ps and 35.9% at 60 ps, each at FF (runs ``kit/c100_r80``, ``kit/skew40``, ``kit/skew50``, ``kit/skew60``), so the limit at FF lies between 40 and 50 ps. Open: the ``glitch`` bench at the stated skew and the datasheet (``todo:bench-glitch``, ``todo:datasheet``).

Review of the five-stage path
-----------------------------

The topology study replaced the six-stage path by a five-stage one and chose the supply filter. These findings came from reading the revised plan against the specification and the study's figures, and the plan now carries each fix. A figure that names no run is arithmetic on the review's own figures or comes from the review's own tries on the study netlist, which the project does not keep.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - medium
     - The plan offered a thick-oxide ``sg13_hv_pmos`` filter capacitor to meet the 200 nA leakage stretch row. The block is built of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` only, and no study run used the thick-oxide device.
     - Build every transistor of the block from the lv devices, the filter's capacitors included. If the stretch row is to be met, meet it with the split between PMOS under MIM and MIM alone. By the review's arithmetic, 50 pF made of 2,100 um2 of PMOS with MIM and 14,000 um2 of MIM alone leaks about 200 nA together with the logic's 34 nA.
     - ``checks/device_types.py``, run by ``tests/test_device_types.py`` on every CI run. It accepts ``sg13_lv_nmos``, ``sg13_lv_pmos``, ``cap_cmim``, ``rppd``, ``rsil`` and ``rhigh``, and fails any other device with its file, line and instance. The test checks the schematic netlist of every listed cell, the study netlist of the chosen design with no filter, the ideal filter and the kit filter of 100 pF and 80 ohm, and the netlist of every listed layout extracted in Magic with its parasitic capacitance. Its cases ``tests/cases/devices_*.spice`` hold a thick-oxide PMOS, a misspelled device, a garbled netlist and a netlist with no device, and each must fail, as must a missing file. Plain R and C elements are counted apart and not judged, so the ideal filter of the study passes. The R element that xschem's LVS netlist writes for an ``rppd`` (with ``$[rppd]`` in its comment) and the C element of model ``cap_cmim`` count as those kit devices, and ``devices_lvs_wrong.spice`` holds four wrong ones that must fail. The split between PMOS under MIM and MIM alone meets the stretch row on the study netlist: the chosen 70 pF filter holds 1,900 um2 of PMOS and 29,082 um2 of MIM alone, and the block leaks 180.7 nA at TT (runs ``filter/c70/*`` of ``make study-filter`` at the working tree of issue 17, Topology and supply filter study, section Filter candidates). The drawn ``emprow_filter_half`` holds ``sg13_lv_pmos``, ``cap_cmim`` and ``rppd`` only, and its extracted netlist goes through the device check with every listed layout. So does ``emprow_rowdec6``, whose schematic holds only the blocks' subcircuits and whose extracted netlist holds the two transistors, ``cap_cmim`` and ``rppd``.
   * - T2
     - medium
     - One extracted bench run cannot stay within its 30 s budget, because the 80 ns settling train takes up most of each deck. On the schematic the study's decks already take 87 s (``delay``), 48 s (``glitch``) and 168 s (``droop``) at SS on one core (Topology and supply filter study, section Run time on one core).
     - Start each deck with ``vdd_int`` at its resting level by an ``.ic`` and run three train periods. A test holds that start within 1 mV and 1% of delay of a run that settles in full. Give each droop alignment a deck of its own, and set the budget to 120 s, timed once on the extracted decoder.
     - The prototype ``delay`` deck took 3,561 s on one core at SS on ``emprow_rowdec6`` extracted with resistance and capacitance, against 95 s on the schematic, and gave 638.8 ps (Topology and supply filter study, section Extracted decoder at SS). With KLU the same run took 231 s and gave 637.6 ps, still past the 120 s budget. Open: the ``delay`` and ``droop`` benches on the extracted decoder with the ``.ic`` start, and the test of that start (``todo:bench-delay``, ``todo:bench-droop``, ``todo:bench-start``). The prototype decks still run the whole 80 ns train, and their four droop alignments share one deck.
   * - T3
     - high
     - The skew contract covered only skew between the two groups. Each literal follows the other pin of its bit, so on a change from 9 to 0 at FF with the complement pin late, both literals of bits 0 and 3 are high and rows 1 and 8 are decoded for a moment. A pin that runs ahead of the others in its group does the same.
     - State one 40 ps bound over all twelve address pins in the port table and the datasheet. Add glitch cases for skew between the groups, skew of one pin inside a group and skew within a pair in both senses, each chosen at FF.
     - The review's tries on the study netlist with the kit filter gave at most 1.2% of ``vdd`` at FF for 40 ps of pair skew (9 to 0 with the complement pin late, 0 to 9 with the true pin late), and at most 0.1% for one bit 40 ps late inside a group (0 to 3 and back), because the predecoder filters a pulse that short. Skew between the groups stays the worst case, 2.0% at 40 ps at FF (run ``kit/skew40``). The ``predec`` bench holds both pins of bit 0 and of bit 3 low for 40 ps in its last vector and prints the largest excursion of a line that is neither the old nor the new one: 1.87% of ``vdd`` at FF on the extracted predecoders (Topology and supply filter study, section Pair skew on the drawn predecoders). Open: the ``glitch`` bench with group, in-group and pair skew at FF, and the 40 ps bound in the datasheet (``todo:bench-glitch``, ``todo:datasheet``).
   * - T4
     - medium
     - A filter column beside the logic lies either between the pins and the literal drivers, where it adds about 3 fF to each pin, or between the line drivers and the wordline pins, where it adds 45 to 105 um of wire to every wordline and 11 to 26% to the stage-5 load. Each pin already carries 14.3 fF at TT and 15.1 fF at FF in the literal driver of 8 (Topology and supply filter study, first table), so 3 fF more breaks the 16 fF budget.
     - Place the filter at the two ends of the row column, and measure the pin capacitance on the extracted layout.
     - The ``predec`` bench measures the address pin on the extracted compact predecoders, 13.78 fF at most (FF), against the 16 fF budget in a row that gates, with the pin's own Metal3 from the bottom edge and its hop carrying 1.6 to 2.8 fF of wiring (Sizing, section Predecoders against the estimate). ``emprow::filter`` draws the filter with its pins on the edge where the row column's rails arrive, at the column's width, so that a half stacks below row 0 and a mirrored half above row 63. ``emprow_filter_half`` passes drc, lvs and pex and its ``filter`` rows at TT, SS and FF in the ``signoff run`` at f089642. ``emprow::rowdec`` places a half below row 0 and a mirrored half above row 63, and the ``pins`` bench measures the address pin on the extracted ``emprow_rowdec6``: 13.33, 12.93 and 13.68 fF at TT, SS and FF in the ``signoff run`` at bd2d433, in a row that gates. ``benches/pin_compare.py`` compares each pin at TT with the literal inverter's gates and the pin's extracted wire (1.56 to 2.77 fF), and the pins read 19 to 26% under that sum, a known miss held to its band (``miss:rowdec-pin-cap``).
   * - T5
     - low
     - A datasheet goal at the signed-off figure plus 3% freezes a small figure. The glitch of 2.0% at FF (run ``kit/skew40``) would get a goal of 2.06%, which less than a picosecond of group timing can move.
     - Keep plus 3% on the delay and on the rise and fall times, and give the glitch and the droop increase plus one percentage point.
     - Open: the datasheet goals (``todo:goals``).

Review of the own layout checks
-------------------------------

These findings came from a reading of ``checks/latchup.py`` with probes on copies of the built ``emprow_rows8_ring``, and from a second reading of the kit's OpenRCX tables. Each case below is drawn as a test layout. The six wrong layouts among them (``column_pair_taps_deleted``, ``pair_reach_4p01``, ``second_well_untied``, ``tie_no_metal``, ``tie_on_vdd`` and ``tie_reach_6p01``) each gave 0 violations under the check as it stood before the repair, run on the drawn cases at the working tree of issue 23.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - U1
     - high
     - The tap rule names a tie of the diffusion's own slice pair, but the check measured to the nearest tie anywhere. With the tap of rows 2 and 3 left out, every diffusion of that pair lay within 3.14 um of a tie of the neighbouring pairs and the check passed.
     - Measure the tap rule inside frames. ``--frames 'emprow_slice_*'`` makes each slice a frame, and a diffusion is measured only to the ties that overlap its frame, which in a column are those of its pair. One ``TAP`` line is printed for each frame and kind at its farthest point, and the farthest of each kind is printed with its frame.
     - ``tests/test_latchup.py``: the column cases ``column_intact`` (passes) and ``column_pair_taps_deleted`` (fails in both rows), ``pair_reach_3p99`` and ``pair_reach_4p01``, where a tie of the next pair lies 1.3 um from the far corner, ``column_far_first`` and ``column_far_last`` for the reported farthest point, and ``frame_worse_left`` and ``frame_worse_right`` for the worse part inside one frame. The planted fault ``pair_taps_deleted`` on ``emprow_rows8_ring`` is caught by the ``TAP at`` lines on every ``signoff run``. ``make layout-checks`` prints 2.02 um for N+ and 2.25 um for P+ in every slice of ``emprow_rows8``.
   * - U2
     - high
     - A second n-well 0.7 um above the column, with P+ and no tie of its own, passed because its P+ lay 1.44 um from a tie in the column's well.
     - Require a well tie inside every n-well (``WELL`` line), and measure P+ only to the ties of its own n-well, for the tap rule and for LU.a.
     - ``second_well_untied`` fails with one ``WELL`` line, ``second_well_tied`` passes, and ``no_well_tie`` gives its ``WELL`` line before ``EMPTY: no well tie``.
   * - U3
     - high
     - A tie counted once a contact touched it. With every Metal1 and Via1 removed from the taps the check passed, and extraction cannot see a floating tie either.
     - Count a tie only where one of its contacts lies under Metal1 that reaches a ``vss`` label (substrate tie) or a ``vdd`` label (well tie) of the top cell through the metal and via stack, and print a ``FLOAT`` line for any other tie.
     - ``tie_no_metal`` and ``tie_on_vdd`` each fail with a ``FLOAT`` line and ``EMPTY: no substrate tie``. The probe of the review still passes after the repair, because in ``emprow_rows8`` every one of the tap cell's 39 contacts also lies under the slices' rail Metal1, which is on its supply, so no tie floats (a probe on a copy of the built layout at the working tree of issue 23, not committed).
   * - U4
     - low
     - The ring was held to the kit's reach from any part of a tie to a contact (LU.d1), and the other ties were not. No tie of today's layouts is long enough to break it.
     - Hold every tie to 6 um from its nearest contact on its supply (``TIE`` line). With ``--ring`` the ring keeps its ``RING`` line instead.
     - ``tie_reach_5p99`` passes and ``tie_reach_6p01`` fails with its ``TIE`` line at the far end of the tie.
   * - U5
     - medium
     - The sizing document said that the kit's ``magic.rules`` OpenRCX tables give twice Magic's Metal2 coupling, and the plan's sensitivity run took twice Magic's coupling as the other extractor's figure. Per the review, OpenROAD writes the coupling column as the coupling to one neighbour, so the factor of 2.02 looks like both neighbours summed, and the kit's other table gives 0.118 fF/um per neighbour at 0.21 um, within 5% of the field solve's 0.1236.
     - State the convention and both tables in the sizing document and in the reasons of the known misses, and bracket the sensitivity run: one extracted run at SS with the field solve's coupling and one with 2.02 times Magic's.
     - Sizing, section Known misses, and the reasons in ``sizing/compare.py`` and ``sizing/comparison.md``. Open: the two bracket runs on the extracted decoder (``todo:openrcx-sensitivity``).

Review of the floorplan at the row column's height
--------------------------------------------------

These findings came from a reading of the rewritten floorplan against the specification, the study's extracted figures and the generators, after the first assembly of the decoder gave 637.6 ps at SS. Each case was worked from the project's own figures. This table holds the rows whose part is built so far.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - high
     - Cutting the tracks to their rows does not bring the delay near 560 ps. In the row slots each predecode gate and line driver is split into three row-high chains, the predecoder is 75 um tall, and each literal carries 21 to 28 fF of wiring against the sizing's 3 fF, which makes the rising line 374.6 ps at SS against 315.6 ps on the schematic. With the low lines cut to 160 um the decoder would still come to 598 to 608 ps.
     - Take the front end out of the row slots and draw each predecode gate and line driver as one cell of its full size, so that the predecoder is about 35 um tall and each literal about that long.
     - ``emprow::predec`` and ``emprow::enbuf`` draw the compact blocks, and the ``signoff run`` at bd2d433 signs them off (drc, lvs, pex, the ``predec`` bench at TT, SS and FF). The low predecoder is 35 um tall, its literals carry 9.1 to 11.2 fF and those of the high one 9.1 to 12.4 fF, and the rising line is 310.2 ps at SS against 297.4 ps on the schematic with whole gates (Sizing, section Predecoders against the estimate). Open: the extracted delay of the whole decoder on the ``delay`` bench, once the floorplan places the front end at the foot (``todo:floorplan``, ``todo:bench-delay``).
   * - V3
     - high
     - With the two predecoders stacked, the upper group's literal drivers sit 75 to 90 um above their pins on the bottom edge, which adds 5 to 6 fF at FF to the 13.96 fF of the pins bench, past the 16 fF budget.
     - Stand the predecoders side by side, each with its six literal drivers in its bottom 15 um and its address pins on its own bottom edge, and put only blocks without a pin budget above them.
     - Each compact predecoder has its literal drivers in rows 0 to 5 and its pins on its bottom edge, so a pin's wire stays inside its block, 1.6 to 2.8 fF as extracted. The ``pins`` bench of the ``signoff run`` at bd2d433 reads 13.68 fF at FF on the decoder, against 13.96 fF on the first assembly, where the blocks still stand one above the other between rows 31 and 32. Open: the pins bench at FF on the decoder with the predecoders side by side at the foot (``todo:floorplan``).

