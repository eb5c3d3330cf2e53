# MIYO review table

Each finding of the plan's design review (MIYO design review of the plan), and each case of the
second review of the plan, with the run or test that shows it fixed and that run's result now.
Figures come from the schematic (no layout is drawn yet) unless a row says otherwise; the run
that made each figure is named beside it. "Not yet" names the stage that will show it.

## Design review of the plan

| id | finding, in short | fixed by | shown by | result now |
|---|---|---|---|---|
| O1 | the checker could pass a broken column decoder (word k at mux k div 4, one word a row, reads that repeat the data before) | word k = row k, mux (k + k div 4) mod 4; 0101/1010 alternating; second pass reversed; .ic background; other words of each row read back (benches/stim.py, `checker_schedule`) | checker: correct_reads, neighbour_errors = 0 (own row `neighbours`), every corner; tests/test_stim.py on the word list | fixed: correct_reads 32 and neighbour_errors 0 at all 10 points, every corner, both modes (whole sign-off run at commit b48a906); the word list's tests pass |
| O2 | the falling edge ended the access with no order: next data reached the write driver while the old wordline was high; precharge could equalise the sense amplifier while dout was open; EN entered WLEN unlatched | CKD = CK or a replica wordline driver and load (spice/ctrl.sp): input latches open and precharge starts only after the replica falls; SAE and WDEN fall with CK; dout closes with SAE; EN latched (spice/inlatch.sp) and also ANDed raw | checker at ff (consecutive writes with inverted data); the order bench (benches/order.sp, reduced circuit: a write then a read of row 15) at every corner, both modes (own rows order_*) | fixed: checker 32 correct reads at ff, both modes (whole sign-off run at commit b48a906); the order bench on the reduced circuit (own rows order_*, every corner, both modes) puts each edge in order, worst margins at ff: precharge off 13.4 ps before the wordline rises, CKD 208 ps after it falls, precharge 487 ps after the write driver and 357 ps after SAE turn off (whole sign-off run at commit b48a906) |
| O3 | the access bench could time a wrong read (a Q that never switches is "within 10% of its final rail" at once) | each of the four Q bits measured to its expected rail, crossing in the expected direction after the edge; a bit that ends wrong or starts on the new rail leaves the figure unmeasured (benches/measure.py, `access`) | access at ss, both temperatures, both modes; tests/test_measure.py (`test_access_bit_that_never_switches_raises`, `test_access_bit_already_on_its_new_rail_raises`, `test_access_bit_crossing_the_wrong_way_raises`) | fixed: 1.837 / 1.936 ns fast, 2.339 / 2.609 ns low-power (ss, -40 / 85 C), every bit crossing to its expected rail (whole sign-off run at commit b48a906); the three tests pass |
| O4 | unwritten cells could start metastable and draw shoot-through current | scripts/gen_array.py writes spice/array_ic.sp (all 256 cells, 0); every whole-macro bench includes it; the wake bench writes its own pattern on all 256 cells | power and sleep figures within budget and unchanged with reltol | power 179.1 uW at tt (budget 400), sleep 0.817 uA at ff (limit 2) (whole sign-off run at commit b48a906); the same figures with another reltol were not run |
| O5 | the split bench measured latch gain at SAE = VDD/2, signed by the stored bit | split = expected-high minus expected-low input at SAE crossing 10% of VDD; both values read; the smaller kept (benches/measure.py, `split`) | split at ss, both temperatures, 30 samples; tests/test_measure.py (`test_split_known_differential` in both orders) | fixed: 501 mV worst of 60 samples, 501-666 mV at -40 C and 688-854 mV at 85 C, low-power mode (whole sign-off run at commit b48a906); the tests pass |
| L1 | nothing saw a cell that loses its data (read disturb at fs, write failure at sf) | read wordline self-timed: WLEN = CK & acc & !SAE (spice/ctrl.sp); the stability bench on the reduced circuit | stability: disturb_errors = 0 at fs, write_errors = 0 at sf, 30 samples (own rows) | not yet: the stability bench comes with the corners in the next stage (signoff/pending) |
| L2 | EN retimed on the falling edge could pulse a wordline at wake and write a refused access | EN enters through an input latch, and acc = CEL & ENL & EN (spice/ctrl.sp); the wake bench presents a write of other data to the word it reads at every edge until READY | wake at every corner: first correct read of the pre-sleep data | fixed: first correct read 30.97-31.98 ns at the five corners, low-power mode, no refused write taken and no wrong accepted read (whole sign-off run at commit b48a906) |
| L3 | the fast-mode margin was never measured; its worst corner is sf | split bench takes the FAST parameter | split, fast mode, ss and sf, 30 samples (own row) | not yet as a row: comes with the corners in the next stage (signoff/pending); nominal split in fast mode (no mismatch): 418 mV at tt, 251 mV at ss, -40 C (`signoff sim ... split --samples 0`, schematic, commit b48a906) |
| L4 | a change of FAST could raise SAE during precharge | SAE = tap AND CK AND read, the tap chosen by the FAST latch only (spice/ctrl.sp); the access bench toggles FAST over idle cycles | access: q_hold_errors = 0 (own row `q_hold`) | fixed: q_hold_errors 0 at ss, -40 and 85 C, both modes (whole sign-off run at commit b48a906) |
| B1 | the CI budget did not close | split on the reduced circuit (spice/reduced.sp, 754 devices); TSTEP 50 ps, explicit TMAX; gear, reltol 1e-4 (the default 1e-3 stopped runs, docs/failures.md items 1 and 7), KLU | the CI log's total time and each bench's run time, in the README | not met: the whole sign-off run took 61 minutes on 8 cores, one checker run 26 min at tt and 27-28 min at ss; split 11-16 s a run (signoff/pending, ci-time); the times are in the README |
| B2 | wake and sleep benches could not finish | 2 us of stopped clock (TMAX 1 ns); sleep window five VDDP time constants after the header turns off, the constant measured at ff, failing if VDDP still moves | wake and sleep run times | fixed: wake 369-401 s a run, sleep 220 s at ff, both finishing (whole sign-off run at commit b48a906) |
| B3 | the weak header leg was sized at ss cold and for the periphery alone | weak leg 2 um on the whole VDDP load | wake at fs and ss hot: VDDP at the end of WEAK printed; inrush figure in the datasheet | VDDP at the end of WEAK: 92.5% of VDD at ss (-40 C), 96.9% at fs (85 C), 99.1-99.9% elsewhere; inrush peak 1.23-2.58 mA (whole sign-off run at commit b48a906); wake at ss hot was not run (the wake row runs the locked corners, ss cold); the inrush figure goes into the datasheet, not built yet |
| B4 | area and wire loads used the kit's relaxed-rule cell | estimates from a 3.1 um x 1.6 um logic-rule cell: 5.12 fF a bitline, 9.92 fF a wordline (scripts/gen_array.py) | datasheet area table | not yet: the datasheet comes with the drawn slice (signoff/pending) |
| B5 | the power budget left out the half-selected bitlines' discharge | budget 1.2 pJ a cycle; read wordline ends at SAE | power at tt | met: 179.1 uW at tt, fast mode, 100 MHz (whole sign-off run at commit b48a906) |

## Second review of the plan

| case | in short | now |
|---|---|---|
| 1 | the checker passes with a row address bit dead: any fixed neighbour offset misses one dead bit, so the macro could store 32 words | fixed: a decoder bench (benches/decoder.sp, own row `decoder`, tt, fast mode) writes the 16 checker words, then reads all three other words of every row (48 reads), which must hold the background; the checker's one neighbour read a row turns its offset through 1, 2, 3. Decoder at tt: 0 errors in 48 reads (whole sign-off run at commit b48a906) |
| 2 | the wake row passes when the first read accepted after READY returns wrong data | fixed: the wake measurement (benches/measure.py, `wake`) fails the run if any read accepted with READY = 1 returns other data than was written before the sleep, and takes first_read_ns from the first accepted read; tests/test_measure.py (`test_wake_accepted_read_with_wrong_data_raises`, a wrong accepted read in either wake). Wake: first correct read 30.97-31.98 ns at the five corners (whole sign-off run at commit b48a906) |
| 3 | nothing puts the extracted column slice into the runs that judge the limits | not built yet: no slice is drawn; signoff/pending row `extracted-slice` carries the rule that, once drawn, the slice gets a configuration of kind analog and the access, checker, split, wake and power benches include its extracted netlist, with figures labelled as from an extracted layout. Every figure here is from the schematic |
