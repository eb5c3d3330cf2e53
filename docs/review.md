# MIYO review table

Each finding of the plan's design review (MIYO design review of the plan), and each case of the
second review of the plan, with the run or test that shows it fixed and that run's result now.
Figures come from the schematic (no layout is drawn yet) unless a row says otherwise; the run
that made each figure is named beside it. "Not yet" names the stage that will show it.

## Design review of the plan

| id | finding, in short | fixed by | shown by | result now |
|---|---|---|---|---|
| O1 | the checker could pass a broken column decoder (word k at mux k div 4, one word a row, reads that repeat the data before) | word k = row k, mux (k + k div 4) mod 4; 0101/1010 alternating; second pass reversed; .ic background; other words of each row read back (benches/stim.py, `checker_schedule`) | checker: correct_reads, neighbour_errors = 0 (own row `neighbours`), every corner; tests/test_stim.py on the word list | RESULT_O1 |
| O2 | the falling edge ended the access with no order: next data reached the write driver while the old wordline was high; precharge could equalise the sense amplifier while dout was open; EN entered WLEN unlatched | CKD = CK or a replica wordline driver and load (spice/ctrl.sp): input latches open and precharge starts only after the replica falls; SAE and WDEN fall with CK; dout closes with SAE; EN latched (spice/inlatch.sp) and also ANDed raw | checker at ff (consecutive writes with inverted data); a ctrl bench showing the order at ss and ff | RESULT_O2 |
| O3 | the access bench could time a wrong read (a Q that never switches is "within 10% of its final rail" at once) | each of the four Q bits measured to its expected rail, crossing in the expected direction after the edge; a bit that ends wrong or starts on the new rail leaves the figure unmeasured (benches/measure.py, `access`) | access at ss, both temperatures, both modes; tests/test_measure.py (`test_access_bit_that_never_switches_raises`, `test_access_bit_already_on_its_new_rail_raises`, `test_access_bit_crossing_the_wrong_way_raises`) | RESULT_O3 |
| O4 | unwritten cells could start metastable and draw shoot-through current | scripts/gen_array.py writes spice/array_ic.sp (all 256 cells, 0); every whole-macro bench includes it; the wake bench writes its own pattern on all 256 cells | power and sleep figures within budget and unchanged with reltol | RESULT_O4 |
| O5 | the split bench measured latch gain at SAE = VDD/2, signed by the stored bit | split = expected-high minus expected-low input at SAE crossing 10% of VDD; both values read; the smaller kept (benches/measure.py, `split`) | split at ss, both temperatures, 30 samples; tests/test_measure.py (`test_split_known_differential` in both orders) | RESULT_O5 |
| L1 | nothing saw a cell that loses its data (read disturb at fs, write failure at sf) | read wordline self-timed: WLEN = CK & acc & !SAE (spice/ctrl.sp); the stability bench on the reduced circuit | stability: disturb_errors = 0 at fs, write_errors = 0 at sf, 30 samples (own rows) | not yet: the stability bench comes with the corners in the next stage (signoff/pending) |
| L2 | EN retimed on the falling edge could pulse a wordline at wake and write a refused access | EN enters through an input latch, and acc = CEL & ENL & EN (spice/ctrl.sp); the wake bench presents a write of other data to the word it reads at every edge until READY | wake at every corner: first correct read of the pre-sleep data | RESULT_L2 |
| L3 | the fast-mode margin was never measured; its worst corner is sf | split bench takes the FAST parameter | split, fast mode, ss and sf, 30 samples (own row) | not yet as a row: comes with the corners in the next stage (signoff/pending); RESULT_L3 |
| L4 | a change of FAST could raise SAE during precharge | SAE = tap AND CK AND read, the tap chosen by the FAST latch only (spice/ctrl.sp); the access bench toggles FAST over idle cycles | access: q_hold_errors = 0 (own row `q_hold`) | RESULT_L4 |
| B1 | the CI budget did not close | split on the reduced circuit (spice/reduced.sp, 754 devices); TSTEP 50 ps, explicit TMAX; gear, default reltol, KLU | the CI log's total time and each bench's run time, in the README | RESULT_B1 |
| B2 | wake and sleep benches could not finish | 2 us of stopped clock (TMAX 1 ns); sleep window five VDDP time constants after the header turns off, the constant measured at ff, failing if VDDP still moves | wake and sleep run times | RESULT_B2 |
| B3 | the weak header leg was sized at ss cold and for the periphery alone | weak leg 2 um on the whole VDDP load | wake at fs and ss hot: VDDP at the end of WEAK printed; inrush figure in the datasheet | RESULT_B3 |
| B4 | area and wire loads used the kit's relaxed-rule cell | estimates from a 3.1 um x 1.6 um logic-rule cell: 5.12 fF a bitline, 9.92 fF a wordline (scripts/gen_array.py) | datasheet area table | not yet: the datasheet comes with the drawn slice (signoff/pending) |
| B5 | the power budget left out the half-selected bitlines' discharge | budget 1.2 pJ a cycle; read wordline ends at SAE | power at tt | RESULT_B5 |

## Second review of the plan

| case | in short | now |
|---|---|---|
| 1 | the checker passes with a row address bit dead: any fixed neighbour offset misses one dead bit, so the macro could store 32 words | RESULT_C1 |
| 2 | the wake row passes when the first read accepted after READY returns wrong data | RESULT_C2 |
| 3 | nothing puts the extracted column slice into the runs that judge the limits | RESULT_C3 |
