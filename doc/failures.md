# MIYO design failures

Each failure met while building MIYO, with its cause and its fix. The run named is the one that
showed it. Items 1 to 8 are schematic runs from before the slice was drawn.

## 1. A whole-macro run took 32 s of CPU a cycle
- Seen: the first whole-macro run (14 cycles at tt, `signoff sim`) took 7.5 minutes; at that rate the
  checker's 87 cycles would take 47 minutes a corner.
- Cause: about 3,000 PSP devices cost about 20-30 ms an iteration to load, and the deck ran at
  reltol=1e-4 with the default sparse solver and a 0.2 ns TMAX.
- First fix: gear with the default reltol (1e-3), KLU, and TMAX 0.5 ns (1 ns and 2 ns in the wake
  and sleep decks, whose clock stops). An 80 ns run at tt went from above 150 s to 92 s.
- That fix failed: at reltol 1e-3 the checker at tt stopped with 'timestep too small' at 265.9 ns
  (in a sense), and the access bench at ss, -40 C stopped at 38.1 ns (in the wake), with Sparse or
  KLU, gear or trap, and a smaller gmin alike.
- Final fix: gear, reltol 1e-4 and KLU, set once in signoff/miyo.toml, with the TMAX values above.
  Both runs then went through, at about 2.2 times the CPU time; the checker at tt took 26 minutes
  (whole sign-off run at commit b168bda). The CI budget this leaves is in signoff/pending (ci-time).

## 2. The operating point failed at ss, -40 C and a run stopped with 'timestep too small'
- Seen: access at ss, -40 C, low-power mode (`signoff sim signoff/miyo.toml access --corner ss`):
  dynamic gmin, true gmin and source stepping all failed, ngspice fell back to a transient
  operating point, and the run stopped at 25.5 ns in the bench's clock buffer.
- Cause: the periphery's supply VDDP floats while the header is off in reset, held only by
  leakage, and the Q pins' load flip-flops had no defined state: the operating point had
  near-singular nodes to search for.
- Fix: every whole-macro bench starts with VDDP at 0 (`.ic`, the state after power-up with the
  header off) and holds the load flip-flops in reset with the macro (benches/stim.py). The same
  run then converged after dynamic gmin stepping and finished; in the whole sign-off run at commit
  b168bda it gave 2.34 ns (low-power mode, ss, -40 C, schematic).
  The load flip-flops have since given way to their D pin's capacitance (stim.q_load()).

## 3. Precharge was still on as the wordline rose
- Seen: reduced circuit (spice/reduced.sp, benches/split.sp) at tt, ss, sf, fs and ff: PRE_N reached
  90% of VDD 26 to 94 ps after the accessed wordline passed 10%.
- Cause: PRE_N, two gates after CK, drove about 50 fF through 5 um series PMOS and lost the race
  to the wordline's four gates.
- Fix: PRE_N's NOR2 widened to 8 um series PMOS and 1.5 um NMOS, and the CKD NOR2 before it
  to 1 um NMOS (spice/ctrl.sp). Now PRE_N reaches 90% 11 to 79 ps before the wordline's 10% at
  tt, ss (-40 C, fast mode; 85 C, low-power mode) and ff (-40 C, fast mode), reduced circuit.

## 4. The sense-enable taps were far slower than the plan's budget
- Seen: reduced circuit at ss, 1.08 V: CLK to SAE 1.38-1.57 ns in fast mode and 2.73-3.32 ns in
  low-power mode, against 1.10 and 2.25 ns budgeted; the split was 490 mV and 1,060 mV.
- Cause: the delay stage (two inverters at L = 0.5 um, spice/dly.sp) is 350 ps at ss, -40 C and
  450 ps at 85 C, and the taps sat after two and six stages.
- Fix: taps after one stage (fast) and three (low-power). At ss, 1.08 V the split is then 237 mV
  (fast, -40 C) and 780 mV (low-power, 85 C), reduced circuit, nominal devices.

## 5. The slice level hid the sense amplifier's inputs
- Seen: the split bench could not name DL/DLB through a slice instance, so the reduced circuit
  instanced the slice's blocks one by one, and the extracted slice, once drawn, would not have
  entered the split.
- Cause: DL and DLB were internal nodes of spice/slice.sp.
- Fix: DL and DLB are ports of the slice; the macro and the reduced circuit instance the slice.

## 6. The sleep bench's window ran past the end of the run
- Seen: sleep at ff (`signoff sim signoff/miyo.toml sleep --corner ff`): "the run ends before the
  averaging window does"; VDDP was still falling 0.35 V a microsecond at the end.
- Cause: the deck's length was sized from a guessed 200 ns time constant and from the planned
  edge, while the header turns off a gate delay after it; VDDP decays by leakage and settles to
  46 mV only after about 3 us.
- Fix: a 30 us run at ff gave the time constant, about 800 ns from 1.32 V to 1/e of the way to
  46 mV; the deck now runs five of them plus a 500 ns window and a 20 ns margin
  (benches/stim.py, SLEEP_TAU_NS).

## 7. Two of 60 split samples stopped with 'timestep too small'
- Seen: the whole sign-off run at commit b168bda, split at ss, -40 C, low-power mode, sample 9 and
  one other: ngspice stopped at 6.77 ns on a node of the bench's clock buffer, so the split row had
  no value.
- Cause: the reduced decks had been put back on the default reltol (1e-3) to save time; at that
  reltol SG13G2's MOS models stall on some mismatch draws, as in failure 1.
- Fix: the reduced decks (benches/gen_reduced.py) keep the project's gear, reltol 1e-4 and KLU. A
  nominal split at ss then takes about 12 s a run. Item 20 gives the cause that was found later.

## 8. The sequencer's netlist kept the every-corner rows from running
- Seen: the same run: the checker, wake and neighbours rows (every corner, no reason) ended in
  "miyo_wake has no schematic: set it in [library] or its [[cell]]" and none of their runs started.
- Cause: signoff/miyo.toml gave the sequencer as `netlist`, a key meant for an extracted netlist;
  the check of a bench's supplies across corners reads each cell's schematic ports.
- Fix: the sequencer's kit-cell netlist, build/miyo_wake.sp, is its `schematic`, which is what it
  is (synthesised kit cells, simulated through the kit's cell SPICE).

## 9. The periphery powered up with its latches unresolved
- Seen: a wake at ss, -40 C, fast mode (design review P1): ENL at 0.41 V, CEL at 0.47 V and PRE_N
  at 0.31 V with VDDP at 0.92 V, 2 ns into WEAK; VDDP then sagged to 0.87 V under the crowbar
  current, and with another array background the run stopped with 'timestep too small'.
- Cause: WEAK starts just after a CLK rise, so VDDP charged while CK and CKD were high: every
  input latch powered up closed, holding whatever its feedback settled to, and the output latch
  had no defined state either.
- Fix: while CLAMP is high, ctrl holds CKD and the latch clock LCK low (an OAI21 and an AOI21 with
  CLAMP as an input), so the input latches follow their pins and precharge is on whatever CLK
  does; the output latch is reset (m low) by ISO (spice/ctrl.sp, spice/dout.sp). The wake bench
  now prints the worst distance of ENL, CEL, PRE_N, DL/DLB and the output latches from a rail at
  the end of WEAK (own row `powerup_state`, at most 10% of VDD).
- Result: at ss, low-power mode, every such node lay within 0.08% of VDD of a rail, VDDP ended WEAK
  at 97.3% (was 92.5%) and the inrush peak fell to 0.71 mA (`signoff sim signoff/miyo.toml wake
  --corner ss`, schematic slice, before the slice was drawn). The same wake in fast mode at the
  default reltol ran through (0.12%, VDDP 95.7%).

## 10. Inputs that changed soon after CLK rise reached a wordline
- Seen: design review R4: inputs changing 0.2 ns after CLK rise read 15 of 21 words wrong at tt.
- Cause: the input latches closed on CKD, five gates after the CLK pin.
- Fix: the latches close on LCK, one gate after the pin's first inverter (an AOI21 of the clock
  buffer's first stage and CKD's complement), and reopen with CKD. That alone left the hold of the
  data inputs at 135 ps at tt (`make setuphold`'s search, data class only), because LCK's edge is
  slow into fourteen latches; the latch's input inverter is now long-channel (L = 0.5 um), which
  delays the data by about as much. Hold of the data inputs: 68.5 ps at tt, 30.2 ps at ff (address
  30.2 ps at ff), against the kit flip-flop's 119 ps fastest clock-to-Q at its fast corner.

## 11. Precharge was still close to the wordline at ff
- Seen: order_precharge_off had 13.4 ps of margin at ff (design review P2), and the drawn slice adds
  PRE_N wire.
- Cause: PRE_N rose two gates after CK and the wordline four gates after CK, with PRE_N driving
  about 50 fF.
- Fix: the wordline, sense and write timing start from CKW, CK two inverters later, while PRE_N
  and CKD stay on CK; the CKD gate's NMOS stack is 2 um wide. The whole access moves about two
  gate delays later.
- Result: 69 ps at ff on the schematic slice, 61.6 ps at ff with the extracted slice (`signoff
  sim signoff/miyo.toml order --corner ff`), against the own row's 50 ps.

## 12. At the default reltol a checker stopped in the bench's clock buffer
- Seen: with P1 mended, the checker at tt, fast mode, at the default reltol (gear, KLU) ran past
  the old stop at 266 ns but stopped at 776.0 ns, 'timestep too small', trouble with node
  xbclk.net1 (the bench's sg13g2_buf_2 on CLK), about 1 ns after the CLK rise of a read, where the
  sense amplifier regenerates. The same stop came at exactly the same time with itl4 = 40.
- Cause: not found yet. The named node is only where the last iteration failed; the time points
  at the sense.
- Profile (tt, the checker's first writes, ngspice's rusage): at reltol 1e-4 a cycle costs 314
  time points, 1,214 Newton iterations and 27.5 s; at the default reltol 126 points, 552
  iterations and 9.2 s. Device evaluation takes 98% of it, the matrix solve under 1%, and the
  operating point 27 s a run; so only fewer iterations pay.
- Three attempts, each a checker at tt, fast mode, on the same circuit: the default reltol
  (stopped at 776.0 ns, 13 minutes); the default reltol with itl4 = 40 (stopped at the same
  instant); reltol 3e-4 (ran through, 32 correct reads, 23 minutes of CPU against about 26 at
  1e-4, on a loaded machine).
- Fix: none yet at the time; every whole-macro run stayed at reltol 1e-4. Item 20 gives the cause
  and the fix.

## 13. The waffle under the kit's Gat.f rule has the larger drain junction
- Seen: a 2 x 2 waffle with its gate crossings on active is one non-rectangular gate (Gat.f in the
  kit's maximal deck). With each crossing in a 0.39 um square Activ hole (Act.e) it passes the
  kit's DRC, and Magic extracts it as 12 rectangular pieces that sum to the function's W exactly
  (4.16 um, down from 4.76 um with gc = 0.5 and no holes).
- Cause: the holes and the 45-degree Metal1 rules on the drain lines set the gate pitch (0.76 um),
  so the openings grow: the drain area is 1.31 times and its perimeter 1.54 times those of a
  folded device of equal W with four fingers.
- Fix: none in the circuit: the write driver keeps its 2 x 2 waffles, with the function's numbers
  (spice/writedrv.sp). The drain capacitance, from `layout/drain_cap.py` at tt, is 3.40 fF against
  2.52 fF (folded, ng = 4) and 2.71 fF (ng = 2), junctions from the geometry.
- Also seen: Magic gives the waffle's drain pieces 1.555 um^2 of junction against 1.037 um^2
  drawn (4.38 fF); the extracted netlist therefore overstates the write driver's drain
  capacitance (signoff/pending).

## 14. The random run at ss read 23 and 24 of 27 words wrong
- Seen: the first `make random` at ss (1.08 V, -40 C) read 23 of 27 words wrong in low-power mode
  and 24 of 27 in fast mode; tt was right in both modes. A shortened copy with the latches' nodes
  saved showed each cycle's inputs reaching CEL and WEL while LCK was still rising, 0.35 ns after
  the CLK pin, so every access took the next one's CE, WE and address.
- Cause: the bench, not the macro. It changed its sources 0.193 ns after the CLK source (the
  largest hold, 143 ps at ss, -40 C, plus 50 ps), but the CLK pin's kit buffer drives the larger
  first clock stage and lags the inputs' buffers by about 60 ps at ss, so the pins changed only
  about 130 ps after the CLK pin: inside the measured hold.
- Fix: the sources change 0.1 ns later than the pins must (benches/stim.py), and the measurement
  prints the soonest pin change after the CLK pin (random.pins_after_clk_ps), so the README states
  the timing met at the pins. The setup and hold table was measured at the pins from the start.

## 15. The model's first cut was 10% fast in fast mode
- Seen: with its clock path and wordline taken from the reduced circuit, the model gave 1.210 ns
  against the transistors' 1.347 ns at tt, fast mode (10.2%), and 1.750 against 1.761 ns in
  low-power mode.
- Cause: three parts of the path differed from the macro. The reduced circuit has VDDP tied to
  VDD, so its gates missed the header's droop (VDDP fell to 1.147 V during the read); its CLK pin
  drove only the control block, 32 ps faster than the macro's pin, which also clocks the
  sequencer; and the mean of the three chain stages hid that the first, loaded by the tap mux, is
  the slowest. The cell current at full bias also put the split at 495 mV against 287 mV.
- Fix: the model bench times the read path in place, on the core circuit behind the header with
  the sequencer as the CLK pin's load (benches/model.py, path deck), takes each tap's own delay
  from CKW, and the bitline's slope and onset from the split as it grows. Fast mode is now within
  2% at tt.

## 16. In low-power mode the model was 5% slow
- Seen: after item 15, 1.856 ns against 1.761 ns at tt, low-power mode.
- Cause: at tt the low-power split reaches 680 mV before SAE, past the sense amplifier's output
  inverter's threshold (about 590 mV), so SO is up before SAE and Q follows SAE through the
  output latch alone. The model had added a latch time and the SO-to-Q time to every read.
- Fix: a flip deck sweeps each data line to find the split that flips SO with SAE low, a resolved
  pair of bits in the sense deck gives SAE to Q, and the model takes that path once its split is
  past the threshold. Low-power mode is now within 2% at tt.

## 17. The model's output latch lost bits in Icarus
- Seen: a read of 1111 left Q at 1000.
- Cause: each bit's delayed update ran in a `fork ... join_none` inside an automatic task, and
  Icarus 13 shares the task's arguments among the forked threads, so every thread wrote the last
  bit. Declarations inside the forked block and event arrays are not supported either.
- Fix: each bit lands by a delayed nonblocking assignment with the count of CLAMP rises at its
  read, and a bit whose count is stale reads 0 (model/miyo_model.sv), which also drops a read
  still in flight when CLAMP rises.

## 18. The sleep operating point did not solve at ss
- Seen: the model bench's sleep deck stopped with 'timestep too small' at its first time point
  at ss, every node NaN; at tt it had first found every cell at mid-rail, drawing 2 mA.
- Cause: a floating VDDP, held only by leakage, and .nodeset hints that the solver dropped.
- Fix: the cells and VDDP are held by .ic (VDDP at 0, as after the header turns off) for the
  operating point, and the current is averaged over a short run from it.

## 19. The sleep current stays above its 0.5 uA stretch goal
- Seen: 0.817 uA at ff, 1.32 V, 85 C, against the stretch goal of 0.5 uA (the limit, 2 uA, is met).
- Cause: the breakdown (make sleep-parts: the sleep bench's deck with each part's transistor
  terminal currents on VDD summed at its last point) puts the array first, 0.423 uA through its
  512 pull-ups, then the sequencer's kit cells, 0.214 uA, then the header, 0.153 uA; the output
  isolation draws 0.025 uA and the clamps' gates 0.002 uA. The array and the sequencer alone come
  to 0.64 uA, above the goal, whatever the header and isolation do.
- Attempts, each in a copy, at ff for the sleep current and at ss and fs for the rows it could cost:
  1. the main header leg at L = 0.18 um: 0.729 uA;
  2. the main leg at L = 0.25 um (off-leakage 145 to 23 nA, on-current down 39%): 0.711 uA; wake
     32.25 ns at ss and 31.97 ns at fs, access 2.115 / 2.205 ns fast and 2.608 / 2.792 ns
     low-power at ss, -40 / 85 C;
  3. attempt 2 and the output stage's always-on PMOS (dout XQPA) at L = 0.25 um: 0.690 uA; access
     2.167 / 2.280 ns fast and 2.662 / 2.867 ns low-power at ss, -40 / 85 C.
- Fix: none kept. The best attempt saves 0.13 uA and still misses the goal, and its weaker main leg
  costs 0.14 ns of access and about 1.6 times the header's droop, which was not measured against
  its 5% budget. Reaching 0.5 uA needs the array's leakage cut (a source-biased array, with a VSS
  footer and a clamp, or longer-channel cells) and a sequencer with fewer flops, both larger
  changes than this stage holds (signoff/pending, sleep-stretch).
- Since: the retention sleep of the next stage made both of those changes. The array's ground
  VSSA now rises in sleep behind a footer and its clamp (spice/footer.sp), the pull-ups are
  0.52 um long, and the sequencer has six flip-flops, four of them Q-only. The sleep bench at ff
  gives 0.484 uA in a run of one bench on the issue's tree (sleep-parts: sequencer 0.179,
  header 0.152, array 0.126, isolation 0.025 uA), so the stretch goal is met.

## 20. At the default reltol, runs stopped at a read's sense
- Seen: at the default reltol (gear, KLU) the split at ss, 85 C, low-power mode, mismatch sample
  14 stopped at 17.095 ns with 'timestep too small', trouble with node xbclk.net1, as SAE began to
  rise; sample 27 at ss, -40 C, fast mode stopped at 6.283 ns with KLU and with Sparse alike. Of
  the whole-macro checkers at ss and tt in both modes, three of four stopped with KLU and three of
  four with Sparse, each 1.0 to 2.0 ns after the CLK rise of a read. Items 1, 7 and 12 have the
  same signature.
- Cause: two things together. The step control took a step of 80 to 170 ps into the sense
  latch's regeneration, and Newton did not converge on it with either solver. The kit's PSP model
  has no voltage limiting, so the iterates ran away: in sample 14 the first runaway iterate put DL
  at 12.9 V and DLB at -9.9 V, and a later one put the column predecoder's Y2 at 1e7 V, where the
  model took the square root of -6.5e-9 and returned NaN. Then ngspice retried the step from that
  iterate, because it evaluates the PSP (OSDI) devices at the last iterate even when it predicts a
  new step, so every shorter step failed as well, down to 2.5e-22 s. With the whole solution NaN,
  the node it names is only the first unknown that no source fixes. At reltol 1e-4 the steps at
  the sense are 17 to 25 ps, which is why those runs went through. These were runs outside the
  project's benches: ngspice under gdb with floating-point traps (the first invalid operation was
  the square root, in the model's evaluation of the predecoder's PMOS xcol.xi2p), and a shim
  around the model's evaluation that logged each device's terminal voltages in the failing step.
- Not enough on their own, each tried on the failing samples and then on the checkers: uic, the
  Sparse solver, a larger pivot tolerance, itl4 up to 5000, tmax 100 ps (one of four checkers
  stopped), and a probe on the sense enable that keeps the step short only once SAE moves.
- Fix, in the deck: every deck carries a ripple on a 1 pF probe (benches/stim.py,
  sense_steps()), driven by a behavioural source that senses the control block's tap mux output x
  and read gate y. It starts when a read's sense-enable tap fires and dies away over a few hundred
  ps, and the step control follows it, so the steps stay near 20 ps while the latch regenerates.
  It loads nothing. Its 1 pF keeps its charge above chgtol; an earlier probe of 2 fF changed no
  step. With it, at the default reltol, none of 210 split runs stopped (ss at both ends and sf,
  both modes' rows, 30 samples each), including samples 14 and 27, at about 10% more Newton
  iterations than without it, and every checker of the CI run at commit af4f929 ran through at
  the default reltol.
- At the default reltol the access and the split still moved, because the steps from CLK to Q
  and over the split's build-up were too long: the access by 1.9% (ss, 85 C, fast mode) and the
  split by up to 35 mV, sense enable landing up to 35 ps early. Each of those decks now holds its
  steps near 15 ps over what it times with a second ripple of the same kind (access_steps() in
  benches/stim.py over each measured read, and the split's probe in benches/gen_reduced.py while
  CLK is high and SAE low) and runs at the default reltol: the access lands within 0.1% of its
  reltol 1e-4 figure, and the split within 0.7 mV of a reference at reltol 1e-5 with steps of at
  most 20 ps. The split at reltol 1e-4 sat 1.3 to 2.9 mV above that reference in low-power mode,
  so the new deck moved those figures by up to 3.3 mV, towards it. The disturb and write decks run
  at the default reltol with their margins within their noise (read margin within 1.0 mV, write
  margin within 4.9 ps, five samples each). The order deck keeps reltol 1e-4, because its margins
  moved by up to 13 ps at the default.

## 22. Looser step control stopped the checker at other events
- Seen: on the checker (whole macro, 64 accesses), trtol 15 cut the time points by about a
  quarter and ran through at tt and ff in fast mode, but stopped with 'timestep too small' at ss in
  low-power mode at 176.7 ns (a 197 ps step onto the first read's tap firing), at ss in fast mode
  at 71.3 ns and at ff in low-power mode at 40.7 ns (0.7 to 1.3 ns after a write's CLK fall). trtol
  20 stopped a write at ss in low-power mode at 26.0 ns, and trtol 10 stopped ff in low-power mode
  at 496 ns while it saved under a tenth of the time elsewhere; trtol 15 with reltol 2e-3 stopped
  at 15.8 ns, method=trap at 206 ns and chgtol 1e-13 at 10.8 ns, all at tt. A clock source without
  breakpoints (a tanh square wave) stopped at 4.7 ns, at the first CLK rise.
- Cause: the one of item 20. A step long enough to cross a regenerative event (the sense latch, a
  written cell's flip, the latches that reopen after CLK falls) sends Newton off with no voltage
  limiting, and a looser step control makes such steps at more events than one ripple guards.
- Fix: none kept. The checker runs at the default tolerances; its cost came down instead by
  starting awake, 64 accesses in place of 86 cycles, inputs that change with CLK's fall so that
  their edges share its breakpoints, and a sense ripple that ends once every read has resolved.
- Later trials, on a checker of eight accesses (four writes, four reads) with ngspice's `rusage`:
  a point costs about 4.4 Newton iterations, and about 23% of the points tried are rejected. With
  trtol 15 the points fell by 31% at ss in low-power mode but the iterations only by 14% (4,986
  against about 5,800), since each longer step takes more of them; the run stopped at ff in
  low-power mode 0.71 ns after a write's CLK fall, as the wordline, the column select and the
  sense-enable chain's delay stage moved together, and at ss in fast mode at 66.5 ns. vntol 1e-5,
  abstol 1e-10, both, and vntol 1e-4 with abstol 1e-9 changed the iterations by under 5%. What
  was kept instead: tmax 2 ns on the whole-macro decks and 1 ns on the reduced ones (the quiet
  parts of a cycle had been held to 0.5 and 0.2 ns steps), and each Q loaded by the kit
  flip-flop's D-pin capacitance rather than the flip-flop, 136 fewer devices; the checker at tt
  took 6,794 points against 7,165.

## 21. The hold was measured without the header
- Seen: design review H1. The largest hold, 143 ps at ss, -40 C, came from a search on the core
  with VDDP tied to VDD and nothing but the bench's buffer on CLK. On the whole macro at ss, -40 C,
  fast mode, a seeded random sequence whose inputs changed 0.188 ns after the CLK pin read 9 of 27
  words wrong, and one at 0.207 ns read all right.
- Cause: in the macro the sequencer's clock inputs load the CLK pin, which slows its edge from
  53 ps to 178 ps (10 to 90%, ss, -40 C), and the periphery runs from VDDP behind the header,
  which droops during an access. In one trial at ss, -40 C the sequencer moved LCK's close 56 ps
  later against the pin's 50% point and the header about 11 ps.
- Fix: benches/setuphold.py builds its trials with benches/core_deck.py, the core behind the
  header with the sequencer on CLK, the same lines that the model bench's path deck uses. The
  largest hold is now 206.3 ps (CE and WE at ss, -40 C). A kit sg13g2_dfrbp_1 on the same CLK has
  at least 86 ps of margin over every hold (CE and WE at ff), so no circuit change was needed. The
  random sweep's inputs follow the new hold (RANDOM_HOLD_NS).

## 23. An awake deck lost its first write
- Seen: a trial checker of eight accesses at tt that started awake (the sequencer in ON, VDDP and
  the lines from .ic, every other node at 0 V under uic) and wrote at edge 0 read that word back as
  0000; the three other reads were right.
- Cause: not traced. Edge 0 comes 5 ns after the start, and the nodes that uic leaves at 0 V may
  still be settling then.
- Fix: every awake deck leaves edge 0 idle and makes its first access at edge 1
  (benches/stim.py, AWAKE_FIRST_EDGE).

## 24. A short clamp held VSSA high where the cell holds least
- Seen: with a diode-connected clamp of 0.3 um by 0.13 um, VSSA settled near 0.30 V at ss and
  sf, 1.08 V, -40 C, with 17 mV of sigma over mismatch samples, so the cell kept least voltage
  at the corners where it needs most.
- Cause: with the switch off, only 12% (ff) to 46% (fs) of the array's current leaves through
  it, so the clamp sets where VSSA settles, and a short clamp's threshold moves the wrong way
  with the corners and carries a large mismatch.
- Fix: a long clamp (0.15 um by 14 um in spice/footer.sp). VSSA settles at 266 mV at ff and
  at 196 to 200 mV at ss and sf (the vssa deck, every corner).

## 25. Without the clamp VSSA rose until the cells lost their data
- Seen: a trial footer with its clamp left out let VSSA rise to 549 mV at tt, 924 mV at sf and
  1,171 mV at ff, where all 256 cells lost their data, and 377 mV at fs; at ss it had not settled
  after 100 ms.
- Cause: the footer's switch, off, passes less than the array's leakage, so nothing else bounds
  VSSA.
- Fix: the clamp stays in the footer, and the vssa row bounds VSSA at 350 mV at every corner,
  the level at which the hold margin is shown.

## 26. The VSSA deck's operating point found the cells metastable
- Seen: `.op` from a `.nodeset` of the stored pattern landed on Q = QB in the cells at ss and
  sf; with VDDP left floating behind the header the operating point stopped at ss.
- Cause: at ss the whole core draws about 0.1 nA asleep, so Newton from the guess had no
  current to steer it, and the floating VDDP left nodes without a defined level.
- Fix: the vssa deck runs a long transient (100 ms, steps up to 5 ms) from VSSA at 0 V with the
  pattern set by `.ic`, and holds VDDP at 100 mV (at ff VSSA moved by 4 mV between VDDP at 0 and
  100 mV).

## 27. Two sequencer ports on one net left the second floating
- Seen: when one flip-flop came to drive both HM_N and CLAMP, the SPICE netlist of the
  synthesised sequencer left the CLAMP port unconnected.
- Cause: scripts/netlist_spice.py wrote each net once, under the first port's name.
- Fix: a second port on a net is joined by a 0 V source (`VCLAMP CLAMP HM_N 0`), which the
  netlist's header notes; stim.sequencer_on_ic() follows such a source.

## 28. With the footer, the ff low-power checker stopped as a read's tap fired
- Seen: in the first CI run of the retention sleep's tree (footer, 0.52 um pull-ups, the
  six-flop sequencer), the checker at ff in low-power mode stopped with 'timestep too small' at
  586.0 ns, 1.0 ns after a read's CLK rise; the other nine checkers ran through. A checker of
  eight accesses at ff in low-power mode stopped the same way at its last read: the steps grew to
  111 ps from the read's CKW to its long tap, and the step onto the tap's firing failed.
- Cause: the one of items 20 and 22. The sense ripple starts only when the tap fires, so the step
  that lands on the firing is as long as the step control allows there, and with the new circuit
  that step passed 100 ps.
- Fix, in the checker's deck: a second ripple (stim.sense_steps(), early) from the read's CKW
  (the read gate y low) until SAE is high and every sense output has resolved, at 3.125 GHz,
  eased in over 100 ps and ended by a sharp gate. Tried first and not enough: the same ripple up
  to the tap's firing only, at 2.5 GHz, which ran the ff low-power checker through but stopped the
  ss low-power one at 257.0 ns, 2.0 ns after a read's CLK rise, on steps of 20 to 33 ps (CI run at
  commit 51c76a4); and the ripple up to the outputs' resolution with the gentle gate of the sense
  ripple, which ran all ten checkers through in a trial but stayed on at a tenth of its height
  until CKW fell, so a run took 14.3 to 16.1 minutes. With the sharp gate all ten checkers ran
  through in the CI run at commit 7b378af, at about 7% more time points than with no second
  ripple.
