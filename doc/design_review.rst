MIYO design review
==================

The plan was reviewed three times: before any circuit existed (findings O, L and B), after the
whole macro had run at every corner on the schematic (findings P and R), and after the timed model
and the drawn slice had landed (findings S and H, the last table). Findings S2 and S3 of that
round concern the retention sleep, now built; S4, the idle clock, is not built yet. Each finding below
gives its failing case, its severity, the fix or the reason for none, and the test or run that
covers it, with that run's result now. A result names its run and says whether it comes from the
schematic or from the extracted slice. "Serious" findings could make a locked row pass on a part
that does not work, or fail a part that does; "moderate" ones cost margin, time or a figure's
meaning.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 34

   * - id
     - failing case
     - severity
     - fix
     - covered by, and the result now
   * - O1
     - The checker passed a memory with a broken column decoder: word k sat at row k and mux k div
       4, one word a row, and three reads expected the data of the read before.
     - serious
     - Word k at row k, mux (k + k div 4) mod 4; data 0101 and 1010 alternating; the second pass
       reversed; a .ic background; every cell read from the array at the end of the run
       (benches/stim.py, benches/gen_benches.py).
     - checker (correct_reads) and own row ``neighbours`` (all 256 cells) at every corner, both
       modes; own row ``decoder`` (the 192 cells of the 48 unwritten words) at tt. Fixed: 32
       correct reads and 0 cells off their expected level at all 10 points (CI run at commit 5ee5537, extracted
       slice).
   * - O2
     - The falling edge ended an access with no order: at ff the next write reached the driver
       while the old wordline was high; precharge could equalise the sense amplifier while dout
       was open; EN entered WLEN unlatched.
     - serious
     - CKD, CK or a replica wordline's fall, starts precharge and reopens the input latches;
       SAE and WDEN fall with the wordline clock; dout closes with SAE; EN latched and also ANDed
       raw (spice/ctrl.sp).
     - checker at ff; order bench (reduced circuit with the extracted slice, own rows
       ``order_*``) at every corner, both modes. Fixed: the order bench puts every edge in order at every corner, worst at ff: precharge off 61.6 ps before the wordline rises, the latches open 244 ps after it falls, precharge starts 516 ps after WDEN and 403 ps after SAE fall (CI run at commit 5ee5537, extracted slice). The checker reads 32 of 32 at ff in both modes (same run).
   * - O3
     - The access bench could time a Q that never switched.
     - serious
     - Each Q bit is timed to its expected rail, crossing the right way after the edge, or the
       figure is not measured (benches/measure.py).
     - access at ss, both temperatures and modes; tests/test_measure.py (three access cases).
       Fixed: 2.051 / 2.131 ns fast and 2.546 / 2.726 ns low-power at ss, -40 / 85 C, every bit crossing to its expected rail (CI run at commit 5ee5537, extracted slice); the tests pass.
   * - O4
     - Unwritten cells could start metastable and draw shoot-through current.
     - serious
     - scripts/gen_array.py writes a .ic background for all 256 cells; every bench that holds
       the array includes it.
     - power and sleep within their limits. Fixed: sleep current 0.817 uA at ff (limit 2 uA) and power 206.8 uW at tt (limit 400 uW) (CI run at commit 5ee5537, extracted slice). The same figures at another reltol were not run.
   * - O5
     - The split bench measured latch gain and a signed difference.
     - serious
     - Split = expected-high minus expected-low line when SAE crosses 10% of VDD, both values
       read, the smaller kept.
     - split at ss, both temperatures, 30 samples each (locked ``split_lp`` and
       ``slice_split_lp``). Fixed: 309.0 mV worst of 60 samples, low-power mode, in both configurations (CI run at commit 5ee5537, extracted slice).
   * - L1
     - Nothing saw a cell lose its data: read disturb at fs and write failure at sf were never
       tried.
     - serious
     - A read's wordline ends at SAE; stability benches on the reduced circuit (benches/disturb.sp
       at fs, fast mode; benches/write.sp at sf, low-power mode).
     - own rows ``disturb`` and ``write``, 30 samples each. Fixed: 0 disturb errors in 30 samples at fs and 0 write errors in 30 samples at sf (CI run at commit 5ee5537, extracted slice).
   * - L2
     - EN, retimed on the falling edge, could pulse a wordline at wake and write a refused
       access.
     - serious
     - EN enters through an input latch; the wake bench presents a write of other data at every
       edge until READY.
     - wake at every corner: first correct read of the pre-sleep data. Fixed: first correct read of the pre-sleep data 31.06 to 32.25 ns at the five corners, no refused write taken (CI run at commit 5ee5537, extracted slice).
   * - L3
     - The fast-mode split was never measured, and its worst corner is sf.
     - serious
     - The split bench takes FAST; own rows on the fast split.
     - ``split_fast`` (ss, both temperatures) and ``split_fast_sf``, 30 samples each.
       Fixed: 131.2 mV worst at ss, -40 C (185 mV at 85 C) and 143.1 mV at sf, 30 samples each; the worst corner is ss cold, not sf (CI run at commit 5ee5537, extracted slice).
   * - L4
     - A change of FAST could raise SAE during precharge.
     - serious
     - SAE = tap AND the wordline clock AND a read; the tap is chosen by the FAST latch only.
     - own row ``q_hold`` (access bench, FAST toggled over idle cycles). Fixed: q_hold_errors 0 at ss, -40 and 85 C, both modes (CI run at commit 5ee5537, extracted slice).
   * - B1
     - The CI budget did not close.
     - moderate
     - Split and stability on the reduced circuit; TSTEP 50 ps with an explicit TMAX; see R3.
     - the CI log's times, in the README. Not met: see R3.
   * - B2
     - The wake and sleep benches could not finish (20 us at a 10 ps TMAX; an unknown time
       constant).
     - moderate
     - 2 us of stopped clock at TMAX 1 ns; the sleep window five measured VDDP time constants
       after the header turns off, failing if VDDP still moves.
     - wake and sleep run times. Fixed: both finish; times in the README.
   * - B3
     - The weak header leg was sized cold and for the periphery alone.
     - moderate
     - Weak leg 2 um on the whole VDDP load.
     - wake at every corner prints VDDP at the end of WEAK and the inrush peak. VDDP ends WEAK at 97.1% of VDD at ss and 97.8% at fs, 99.7% or more elsewhere; the inrush peak is 0.68 to 1.57 mA, highest at ff (CI run at commit 5ee5537, extracted slice). At ff, 1.32 V, -40 C the inrush bench (``make inrush``, extracted slice) peaks at 1.21 mA in the sequencer's two steps against 5.64 mA with both legs at once; the datasheet gives both.
   * - B4
     - The area and wire estimates used the kit's relaxed-rule cell.
     - moderate
     - A 3.1 um x 1.6 um logic-rule cell for the estimates; the slice drawn at 12.4 um.
     - the drawn slice's area (signoff's ``slice.area_um2``). The drawn slice takes 12.4 um x 27.34 um at the four-column pitch (signoff reports 349.13 um^2 with the wells' overhang). The datasheet's area table gives the drawn slices (4 x 339 um^2) and the estimated rest, about 5,100 um^2 before routing between blocks.
   * - B5
     - The power budget left out the half-selected bitlines.
     - moderate
     - Budget 1.2 pJ a cycle; a read's wordline ends at SAE.
     - power at tt. Met: 206.8 uW at tt, fast mode, 100 MHz (CI run at commit 5ee5537, extracted slice).
   * - P1
     - The periphery powered up with its input latches closed and unresolved (ENL 0.41 V,
       CEL 0.47 V, PRE_N 0.31 V at ss, -40 C), VDDP sagged under the crowbar current, and a run
       with another background stopped with 'timestep too small'.
     - serious
     - While CLAMP is high, CKD and the latch clock LCK are held low (input latches transparent,
       precharge on) and the output latch is reset (spice/ctrl.sp, spice/dout.sp).
     - own row ``powerup_state`` (wake bench, every corner); ``make random`` with a seeded random
       background. Fixed: every such node within 0.089% of VDD of a rail at the end of WEAK at every corner, low-power mode (CI run at commit 5ee5537, extracted slice); ``make random`` read 27 of 27 words right at all five corners in both modes (commit 5ee5537, extracted slice).
   * - P2
     - Precharge switched off only 13.4 ps before the wordline rose at ff; the drawn slice adds
       PRE_N wire.
     - serious
     - Wordline, sense and write timing start from CKW, two inverters after CK, while PRE_N
       stays on CK.
     - own row ``order_precharge_off``, at least 50 ps at every corner, extracted slice; the
       planted fault ``ckd_from_wordline_clock``. Fixed: 61.6 ps at ff, 94 ps or more elsewhere (CI run at commit 5ee5537, extracted slice); the fault moves it to 2.3 ps at ff (11.9 ps at tt) and is caught.
   * - R1
     - A waffle with its gate crossings on active is a non-rectangular gate (Gat.f), so the slice
       could never pass DRC.
     - serious
     - Each crossing sits over field oxide in a 0.39 um square Activ hole; the waffle function
       takes gc = 0 with notched openings (layout/waffle.py, layout/waffle_cell.py).
     - DRC of a lone waffle (tests/cases/waffle.toml) and of the slice (miyo_slice). Fixed: DRC of the lone waffle and of the slice, zero errors (CI run at commit 5ee5537).
   * - R2
     - Magic extracts each gate piece as its own device; the schematic's single device, ideal
       capacitors in slice.sp and wire estimates counted twice would fail LVS or the figures.
     - serious
     - Schematic W from the same function, equal to the sum of the drawn pieces; slice.sp holds
       devices only; the slice's wire estimates left the macro once its layout key was set.
     - LVS of miyo_slice (Magic and netgen); the project's KLayout LVS (layout/lvs.py);
       tests/test_lvs.py. Fixed: the slice's 70 devices and 27 ports match in signoff's LVS, each waffle extracted as 12 pieces summing to 4.16 um; the project's LVS matches too. Magic gives the waffle's pieces 1.5 times the drawn drain junction (signoff/pending, waffle-junctions).
   * - R3
     - The CI budget did not close: 376 core-minutes before the second stage, more after it.
     - serious
     - One checker cycle profiled; the power-up event removed; the default reltol retried.
     - the CI run's time and core-minutes in the README; pending row ``ci-time``. Not met: see
       S1, whose fixes followed.
   * - R4
     - Hold was about 0.45 ns at ss: inputs changing 0.2 ns after CLK read 15 of 21 words wrong
       at tt.
     - serious
     - The input latches close on LCK, one gate after the clock pin's first inverter, and reopen
       with CKD; their input inverter is long-channel, which delays the data by about as much.
     - ``make setuphold`` (every input class, ss at both ends, ff, sf, fs) and ``make random``.
       Fixed: see H1, which measured the hold again behind the header.
   * - R5
     - Zero errors in 30 samples bound a cell's failure rate only below about 10%.
     - moderate
     - The stability benches print a margin each sample, judged at the mean minus three sigma.
     - own rows ``read_margin`` (fs) and ``write_margin`` (sf). Met: read margin 933.7 mV and write margin 4,712 ps at mean - 3 sigma, 30 samples each (CI run at commit 5ee5537, extracted slice). The read margin is a dynamic separation, not a static noise margin. The datasheet gives the margins at the 4 sigma that a 256-cell array at 99% yield needs: 929.4 mV and 4,698 ps, from the same 30 samples.

Cases found later
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 34

   * - id
     - failing case
     - severity
     - fix
     - covered by, and the result now
   * - C1
     - The checker passed with a row address bit dead: any fixed neighbour offset misses one.
     - serious
     - The checker reads every cell from the array at the end of its run, so a write that a dead
       or stuck address bit sends into another word leaves a cell there off its background. An
       earlier decoder bench read all 48 unwritten words back instead, for 17 minutes of CI.
     - own row ``decoder`` at tt and ``neighbours`` at every corner; tests/test_measure.py
       (a flipped cell in an unwritten word and in a written one). Fixed: 0 of the 192 cells of
       the 48 unwritten words off their background at tt, and 0 of 256 at every corner in both
       modes (CI run at commit 5ee5537, extracted slice).
   * - C2
     - The wake row passed when the first read accepted after READY returned wrong data.
     - serious
     - The wake measurement fails the run on any accepted read with wrong data.
     - tests/test_measure.py (``test_wake_accepted_read_with_wrong_data_raises``); wake at every
       corner as above.
   * - C3
     - Nothing put the extracted slice into the runs that judge the limits.
     - serious
     - ``slice`` is the leaf in signoff/miyo.toml with its layout key; miyo_slice judges it alone.
     - every bench of the CI run simulated Magic's extraction of build/slice.gds.
   * - C4
     - The model's first cut, on the reduced circuit, was 10.2% fast in fast mode at tt and put
       every read through the sense latch, 5% slow in low-power mode.
     - serious
     - The model bench times the read path in place on the core behind the header with the
       sequencer's clock load, takes each tap's own delay, and lets a split past the output
       inverter's threshold reach Q from SAE directly (doc/failures.md, items 15 and 16).
     - model bench at every corner (rows ``model_fast``, ``model_lp``). Met: at most 1.5% in fast
       mode (fs) and 3.0% in low-power mode (sf) over the five corners (model bench in the
       CI run at commit 5ee5537; transistors with the extracted slice). The planted fault
       ``sense_taps_swapped`` moved the fast error to 25.7% at tt (CI run at commit 227a1f2,
       when that fault was aimed at ``model_fast``).
   * - C5
     - In the model a read still in flight when CLAMP rose landed after the reset, so Q showed
       stale data after the next wake.
     - moderate
     - Each output bit lands with the count of CLAMP rises at its read, and a stale count reads
       0 (model/miyo_model.sv).
     - ``seq_bench``: sleep entered with a read and with a write at edge s, and RST_N in ON and in
       DRAIN. Met: 11 scenarios, 0 failures.
   * - C6
     - Low-power mode saves little power: a read costs as much as in fast mode, because the
       wordline stays up until the later sense enable, and only the writes save, with the
       driver's second leg off.
     - moderate
     - None in the circuit; the datasheet says so and gives the energies of both modes.
     - model bench's energies at every corner: 194 against 203 uW at tt, 100 MHz, write and read
       alternating (model bench in the CI run at commit 5ee5537).
   * - C7
     - Setup figures fail when all address bits fall (ss, -40 C) or all inputs change together
       (fs). A late CE shrinks a read's split.
     - moderate
     - Datasheet narrows them to their trials' cases.
     - Not run: the setup search omits them.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 34

   * - id
     - failing case
     - severity
     - fix
     - covered by, and the result now
   * - S1
     - The CI budget did not add up: the reduced runs alone came to 80 to 105 core-minutes
       against 40 planned, they stayed at reltol 1e-4 because some mismatch draws stalled at the
       default, and the model's planted fault reran the model bench at five corners; the CI run
       at commit 4b520dd took 122.7 minutes on 8 cores, past the 120-minute stop.
     - serious
     - The stall traced to a step across the sense latch's regeneration and mended in the decks
       with a step ripple (doc/failures.md, item 20); the whole-macro decks start awake from .ic
       lines; the checker makes 64 accesses and reads every cell at its end, so the decoder bench
       folds into it; the model bench's transistor figure comes from its path decks; the access
       and reduced decks run at the default reltol with short steps over what they time; the
       planted faults run on the order and split benches. Looser step control on the checker was
       tried at every corner and stopped some (item 22). The decks' longest steps were raised
       (2 ns whole-macro, 1 ns reduced) and each Q pin carries the kit flip-flop's D-pin
       capacitance in place of the flip-flop.
     - the CI run's core-minutes and each bench's time in the README; pending row ``ci-time``.
       Not met: the CI run at commit 7b378af, with the retention sleep, took 30.5 minutes on 8
       cores of its own, its runs 223 core-minutes against 200 (214 at commit 2cea9bd before the
       retention sleep, 254 at commit 5ee5537, 423 at commit af4f929), the longest a checker of
       13.1 minutes against 15; the ten checker runs are 122 of the 223. The CI run at commit
       7f74a8d, on the same decks and an 8-core machine that needed about 40% more CPU, took
       43.7 minutes and 318 core-minutes, the longest a checker of 19.5 minutes.
   * - H1
     - The datasheet's largest hold, 143 ps at ss, -40 C, came from a search on the core with VDDP
       tied to VDD. On the whole macro behind its header at ss, 1.08 V, -40 C, fast mode, a seeded
       random sequence whose inputs changed 0.188 ns after the CLK pin read 9 of 27 words wrong,
       24 of 27 at 0.158 ns and none at 0.207 ns.
     - serious
     - The setup and hold search runs on the core behind its header with the sequencer on CLK
       (benches/core_deck.py, benches/setuphold.py); the datasheet takes its table; the random
       sweep's pins change at the new hold plus 50 ps (doc/failures.md, item 21).
     - ``make setuphold`` at ss (both ends), ff, sf and fs, and ``make random``;
       tests/test_setuphold.py (the search, the offset and the clock-to-Q on tables with known
       answers). Fixed: the largest hold is 207 ps (CE and WE at ss, -40 C); a kit sg13g2_dfrbp_1
       on the same CLK pin has a shortest clock-to-Q at least 86 ps above the hold at every
       corner (CE and WE at ff), so kit flip-flops need no hold buffers (extracted slice, table
       in the README and the datasheet). ``make random`` with every pin changing at least 256 ps
       after the CLK pin read 27 of 27 words right at all five corners in both modes (commit
       5ee5537, extracted slice).
   * - S2
     - Each corner's settled VSSA cannot come from the sleep deck: VSSA charges through the
       array's own current, about 0.1 nA at ss, so its climb would take about a millisecond of
       whole-macro simulation.
     - serious
     - The vssa deck (benches/vssa.sp from benches/gen_benches.py): the core alone with its
       footer, VDDP held at 100 mV, the stored pattern by .ic, a 100 ms transient with steps up
       to 5 ms; row ``vssa_sleep`` (100 to 350 mV, every corner) and ``vssa_cells``; the wake
       bench starts with VSSA at the 350 mV ceiling; the ff sleep bench prints VSSA and fails if
       VSSA or VDDP still moves by 1% over its window (doc/failures.md, items 24 to 26).
     - vssa deck at every corner: 155 mV (tt), 200 mV (ss), 266 mV (ff), 196 mV (sf), 186 mV
       (fs), every cell holding; the ff sleep bench gives 262 mV, against 266 mV from the
       vssa deck, whose array holds another pattern and whose VDDP sits 44 mV higher. Hold
       margin with VSSA at 350 mV, 30 samples, mean - 3 sigma: 348 (tt), 301 (ss), 332 (ff),
       266 (sf) and 272 mV (fs). Wake from VSSA at 350 mV: 31.39 ns at tt, 32.24 ns at ss.
       Runs of one bench each on the tree of this stage, extracted slice; the CI run at commit
       7b378af gave the same figures.
   * - S3
     - The 0.45 uA sleep budget left out the off pull-ups and the pass gates into bitlines held
       near VDDP, and a sequencer of seven flip-flops; the total came to about 0.53 uA.
     - moderate
     - Pull-ups 0.52 um long; a sequencer of six flip-flops, four of them Q-only, one driving
       both HM_N and CLAMP; make sleep-parts splits the array by path and prints VSSA and the
       bitlines' level. The bitlines still sit near VDDP (60 to 64 mV at ff), because the
       precharge devices hold them there once the control's supply collapses.
     - sleep bench at ff: 0.484 uA against the 0.5 uA stretch goal; make sleep-parts at ff:
       sequencer 0.179, header 0.152, array 0.126 (off pull-downs 0.063, pass gates 0.036,
       off pull-ups 0.029), isolation 0.025, clamps 0.002, footer inverter 0.002 uA. VSSA
       bounce in the checker, fast mode: 23.2 mV at ff, 15.3 mV at fs (row ``vssa_bounce``, at
       most 30 mV; 23.0 mV at ff and 15.4 mV at fs in the CI run at commit 7b378af, extracted
       slice, where sleep gave 0.484 uA).
