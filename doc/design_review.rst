Design review
=============

The plan was read by reviewers who had no part in it, working cases by hand algebra and small charge-balance iterations. No circuit was simulated for the review. Each finding below was fixed in the plan before design started, and no limit was eased. Findings R21 to R28 came later, from measurements on the built circuit and a second reading of the changed plan, and were fixed in the design. R20 and R23, on the model's charge term, are not fixed yet and are not listed. The last column names the run or test that covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every capacitance to ground on a floating node of the network lowers the slope. With d and e tied to VSS in phase 1, phase 2 gate channels and an offset-sized follower input, realistic values gave b = 1.36 to 1.41 at typical.
     - blocks map_b_typ, map_b
     - d and e are tied to g in phase 1. Bottom plates of C1 and C4 on VSS, C2 on b, C3 on d. Near-minimum c-d, e-f, d and e gates. Node f runs under a guard driven from g. The network is aimed at b = 1.50 +- 0.02 and the remaining loss is closed in the circuit.
     - map rows on the schematic with wire estimates, later on the extracted core
   * - R2
     - A model with only the ideal map, follower gain, offset, injection and noise gives b of about 1.495, while the transistors lose 0.03 to 0.13 to parasitics.
     - blocks model_b
     - The model takes the slope and intercept of the switch network from a short core run at the same corner.
     - model_b
   * - R3
     - A 20 MHz crossover at 55 degrees and 60 V/us settles a 1.2 V step to 1 mV in 86 to 125 ns. Without gm control the complementary pair halves the crossover where one pair is off.
     - blocks follower_settle or follower_pm
     - Crossover of at least 30 MHz with one pair on, 55 degrees where both conduct, output gm of at least 265 uS at ss_hot, slew of at least 60 V/us, about 60 ns design settling.
     - follower_ac, follower_step
   * - R4
     - At 45 % duty a phase lasts 78 ns at 5 MHz, not 90 ns, and 33 ns at 10 MHz. The gate RC of the phase 1 path adds about 15 ns to 1 mV.
     - degrades margin
     - Budget 78 ns, follower settling about 60 ns, gate RC under 18 ns. Every bench that times the map runs CLK at 45 % high.
     - map at 45 % duty, follower_step, the 10 MHz stretch rows
   * - R5
     - The monitor sampled HD on a core copy of CLK rising, a few ns from the end of phase 2, while the latch was still transparent.
     - degrades margin
     - The monitor is clocked by STB, which rises when phase 1 ends. Setup is the whole of phase 1, hold the gap plus the latch and HD delays.
     - hd_timing, health_setup, health_hold
   * - R6
     - At ff_cold the plate b edge drives node c up to 0.6 V past a rail when the b and c paths are equally fast.
     - degrades margin
     - The plate b path has at least twice the resistance of the c path.
     - vc_excursion_mv of the map bench, held to 300 mV
   * - R7
     - At ss_cold both input pairs conduct only from about 1.2 to 1.7 V. Outside that window one pair's gates stop being bootstrapped and add 15 to 75 fF on f that depends on the state, which bends the branches.
     - blocks map_residual
     - Offset budget goes to degenerated folded-cascode loads, the pair area stays near its offset minimum, and the PMOS pair well and the guard are bootstrapped from the follower. The variation must stay under 5 fF.
     - follower_cin, map rows
   * - R8
     - With CLK stopped and EN high, leakage at 125 C walks f to VSS, where injection and a clipping follower hold the state. The restart has no preset.
     - degrades margin
     - A clock-loss timer clears RUN after about 2 us without a CLK edge, so every restart passes through the preset.
     - clock_stop
   * - R9
     - The preset gives the same first bits after every enable, and a monitor counting through the preset sees about 27 zeros and latches a false alarm.
     - degrades margin
     - STB does not tick while RUN is low, the monitor is held in reset by RUND, and READY waits for a 1024-bit start-up test.
     - health_tb, case with the preset and then the model's stream (no ALARM, READY with the 1024th bit)
   * - R10
     - 34 map runs, the model runs and about 50 short runs at 3 to 9 minutes a long run gave 30 to 126 minutes of CI.
     - degrades margin
     - The time of one map run is measured first, planted faults aim at short rows, and the map sample count is revisited if CI exceeds 30 minutes on 8 cores.
     - run times in the README

Second reading
--------------

A second reading of the plan, again without simulation, found two cases in the reset of the health monitor. Both hold for the plan as written. The monitor is not built yet, so both stand on the pending list with the rule that its design must follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The host stops CLK after a block of bits and then reads ALARM. The clock-loss timer drops RUN about 2 us later, RUND resets the monitor and clears ALARM, and the host reads the same ALARM = 0 and READY = 0 as after a healthy block.
     - degrades margin
     - ALARM is cleared only while EN is low, through a VDDD copy of EN. RUND resets only the tests and READY. The health bench gets the stop sequence.
     - health_tb, clock-stop case, and the planted fault that clears ALARM with rst_n
   * - S2
     - RUN rises just after a falling CLK edge, which also ends phase 1, so RUND is released a few gate delays before the first rising edge of STB. Routed flip-flops can then see the edge during recovery, and a one-hot start-up state can lose its bit.
     - degrades margin
     - Reset is asserted asynchronously and released through two flip-flops clocked by STB, and the flow constrains recovery and removal from RUND to STB.
     - health_tb, case with the release on the first STB edge; health_reset; recovery and removal of rst_n and en in health_flow (health_setup, health_hold)

Third reading
-------------

The plan for the drawn core, the model and the monitor was read against the netlists and benches of the first cut. No circuit was simulated for it. The window and noise cases were worked in a small script of the ideal map.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Once the core is drawn its schematics lose their wire estimates, and the extracted core is flat. A model that runs ulumap_switchcap alone then sees none of the wiring of nodes a to f, which is worth about -0.016 of b with the follower gain at 1.05, so the model's branches sit near 1.51 and 1.52 against the transistors' 1.49 and 1.50 and the model error exceeds 0.02. Injection was also counted twice, once in the clocked network run and again in the input charge curve.
     - blocks model_b
     - The network run of the model carries the wiring capacitance of nodes a to f read from the extracted core. Injection comes from the clocked network run alone. The model error is the larger of the two per-branch differences, and both fits print their branch slopes.
     - model_b, with the branch slopes of both fits printed
   * - R12
     - With a = 0.469, three zeros become possible once V1 falls below a b^2 / (b^3 - 1) and three ones once it rises above a (b + 1) / (b^3 - 1). At b = 1.512 that window is 0.437 to 0.479 VDD, and at b = 1.470 it is 0.466 to 0.532 VDD, so an aim of b = 1.50 +- 0.02 can put V1 outside it. A slope retuned after extraction to 1.515 gives runs of three ones after a restart in about two thirds of noisy runs.
     - degrades margin
     - The map post step prints V1 (between the highest sampled state with h = 0 and the lowest with h = 1), the window edges from the two fitted branches, the margin of V1 to the nearer edge and the longest run of equal bits in its 200 bits. The project holds the longest run to 2 and the margin to 0 mV or more at every corner and sample.
     - map_longest_run, map_v1_margin, clock_stop_restart
   * - R13
     - The host ties EN high, or raises VDD and EN before VDDD. END is high as soon as VDDD is up and never falls, and RUND resets only the tests and READY, so ALARM powers up unknown. At 1, READY never rises until EN is toggled. Every bench raises EN after both supplies, so none meets the case.
     - degrades margin
     - The clock generator holds END low until VDDD has been valid for about 1 us, through an RC delay and an inverter on VDDD (replaced by the level detector of R18). EN stays the only clear of ALARM. The health bench and the reset test start with en low at power-up, and a short transistor bench raises EN before VDDD.
     - end_power_on rows, health_tb case with en high after its power-up pulse, health_reset
   * - R14
     - A map run took 13 to 16 minutes on one thread and the first cut's clean-clone CI about 80 minutes on 8 cores. The model bench and its planted fault add about 52 core-minutes, extraction adds to every run through the core, and even one mismatch sample a corner leaves 240 to 300 core-minutes of long runs.
     - degrades margin
     - The 10 MHz stretch rows run at the four corners without mismatch samples, and the 10 MHz mismatch sweep is a make target outside CI. The long decks are cut to the periods that they judge. The simulator tolerances are set from a measured comparison of b, both branch slopes and the residual. One extracted map run is timed before the layout key goes into the sign-off. The phase split of the clock generator lost the cross-coupled pair whose contention stopped long runs with a timestep failure, which also took about a tenth off each run. The long decks keep the 2 ns step limit. They run at the sign-off tolerances up to 2.4 us in the map deck and up to 8.8 us, after the stop and the restart, in the clock-stop deck, and at reltol = 1e-3, trtol = 10 and vntol = 1e-6 after that (design notes, CPU time of the long runs to Keeper stacks and the last options of the long runs).
     - run times in README

Fourth reading
--------------

A fourth reading took the plan for the model, the monitor and CI after the core was drawn, and one reader worked its cases by hand algebra and small scripts against the committed netlists and benches, with no circuit simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The extraction puts 13.2 fF between node f and its shield on VG. In the chip the follower drives the shield, so in phase 2 that coupling acts as 13.2 x (1 - 1.05) = -0.66 fF on f. A network run with g held still by a bench source turns the same 13.2 fF into a capacitance to ground. The phase 2 charge balance with the extracted wiring of b to f then gives 1.4654 for the model against 1.4876 for the chip at tt, an error of 0.022 in b before any other term of the model.
     - blocks model_b
     - The network runs clock the extracted core with the follower driving g and the shield, as in the chip. Every coupling from a network node to VG enters the model as C (1 - G'), with G' the follower's gain at that state.
     - model_b, with the model's capacitance on f printed beside the least and greatest capacitance of its own follower_cin sweep
   * - R17
     - 27 map-run equivalents took 240 CPU-minutes on one host, and the same tree took 546 on another host of the same kind. The model bench with its planted fault adds about 3.2 equivalents and the health bench with the flow up to 1. The 31 equivalents come to about 276 CPU-minutes on the first host, which is 138 minutes on a 2-core machine against CI's 120.
     - degrades margin
     - Every new bench is costed in map-run equivalents (the CPU time of a CI run over the CPU time of that run's own tt map run at 5 MHz) before it enters CI, and it is placed beside the last wave of long runs. The CPU budget stays pending after its three recorded attempts until the specification is built. It is then attacked at its cause, the time points of the clock generator at the clock edges, and not by dropping a corner or a sample.
     - CI record in the README (wall time, CPU-minutes and map-run equivalents), ci_cpu_minutes in signoff/pending
   * - R16
     - RUND is two VDDD inverters fed from the run node of the clock generator. When VDDD rises after RUN is already high, RUND rises with VDDD and the monitor's rst_n is never low. END low at power-up clears ALARM alone, so the repetition and proportion counters, the start-up counter and READY power up unknown (X in Icarus, and on silicon a start-up counter near 1023 that raises READY after a few bits).
     - blocks health_reset
     - The tests, their counters and READY are reset while rst_n is low or en is low. ALARM is still cleared by en alone, so a clock stop keeps it.
     - health_reset, and the health bench's case with rst_n high and en low from power-up
   * - R18
     - An RC delay on VDDD calls VDDD valid once it exceeds about 2 S tau on a ramp of slope S. That is fine on the benches' 0.5 us ramp, but on a 10 us ramp END is released at 0.24 V, before the VDDD gates and flip-flops work at about 0.6 V. A ramp slower than about 4 us gives no clear pulse at all, so ALARM can power up set and, with EN tied high, READY never rises.
     - degrades margin
     - END is held low on VDDD's level. A detector in the VDD domain compares VDDD with the bias reference, and the 1 us delay starts only after it.
     - end_power_on_fast_ramp (0.5 us VDDD ramp), end_power_on_slow_trip and end_power_on_trip (100 us ramp) and end_power_on_vddd_first (VDDD before VDD) at every corner. end_power_on_slow_ramp, the hold after VDDD reaches 90 % of the 100 us ramp, is missed and listed, because a level detector releases END before a slow ramp ends
   * - R19
     - A test sets ALARM and READY falls. CLK stalls for 3 us, the timer drops RUND, which resets the tests and READY while ALARM is held. After the restart 1024 healthy bits pass the start-up test, and a READY that only asks whether the start-up tests failed rises with ALARM still set, so a host that takes bits after READY takes them from a part that has alarmed.
     - degrades margin
     - READY is the start-up pass and not ALARM, so a held ALARM keeps READY low until en low clears both.
     - the health bench's clock-stop case, which checks READY as well as ALARM, and the planted fault that clears ALARM with rst_n
   * - R21
     - END rose about 1.4 us after the VDDD detector tripped, so on a 100 us VDDD ramp it rose 3.6 to 25.5 us before VDDD reached 90 % of its level, and end_power_on_slow_ramp was listed as out of reach. A longer delay after the trip reaches it.
     - degrades margin
     - The delay after the trip is about 60 us, a 1:80 copy of IBC into 450 fF, still restarted while VDDD is below the trip and held while EN is low, with the leakage of its node at 125 C below 1 % of its charging current. The bench runs to 200 us. The datasheet gives the time from EN to READY.
     - end_power_on rows at the four corners in the clean-clone .ci/run of commit 089f7b2, and at the fourteen crossings with `make crossings` on commit 81a7b9f
   * - R22
     - CI took 277.8 CPU-minutes for commit 8601013 on 8 cores, above the 240 that a 2-core machine gives in two hours, and the clock generator, 141 of the 304 MOS devices, drove a map period's cost.
     - degrades margin
     - The clock generator was profiled part by part and rebuilt with 105 devices, one clear gate, lean flip-flops, phase gates fed by the RC copies of the phase lines and single VDDD copies. A map period takes 0.81 of its former CPU after three recorded attempts, short of the half aimed at.
     - side-by-side runs of the tt map deck (design notes, Rebuild for simulation cost), the CI record in the README, ci_cpu_minutes in signoff/pending
   * - R24
     - The END delay was sized from a 1.2 V VDDD ramp, but from the lowest trip seen, 742 mV at ff, 125 C, 3.0 V, VDDD needs 33.8 us to reach 90 % of 1.32 V.
     - blocks end_power_on_slow_ramp
     - The delay is at least 43 us after the trip at every corner and crossing. VDD 3.0 V with VDDD 1.32 V at ff and fs, 125 C, are crossings of their own.
     - end_power_on at the four corners in the clean-clone .ci/run of commit 089f7b2 and at the crossings on commit 81a7b9f
   * - R25
     - A profile cut at 20 periods mostly measures the start-up, so a cost a period read from it has no basis.
     - degrades margin
     - Every profile and comparison is cut at 20 and 60 periods (or 10 and 30), and a period is the difference over the periods between the cuts.
     - design notes, Where a map period's CPU goes in the clock generator and Rebuild for simulation cost
   * - R26
     - A map run at half its cost still leaves the whole CI past a slow 2-core machine, which needs about 12 of today's map-run equivalents.
     - degrades margin
     - CI is recorded in map-run equivalents, and the rebuild records how far it got and what the next cut is.
     - the CI record in the README
   * - R27
     - The planted model fault edits a line of the landed clock generator, so any rebuild of that netlist loses the fault.
     - blocks every landing of the rebuild
     - The fault is rewritten on the rebuilt netlist as the same slip, the phase 2 split driven from the clock inverter ahead of the non-overlap gate.
     - the [[fault]] entry of the model bench in the clean-clone .ci/run of commit 089f7b2
   * - R28
     - A netlist reading with the real phase load gave a non-overlap gap of 2.97 ns at ff_cold, and no bench measured the gap.
     - degrades margin
     - The bench clock_gap measures both gaps at 50 % and at 10/90 % of the swing on the whole circuit, with rows of 3 to 6 ns at every corner, and `make crossings` runs it. The delay resistors are 61 um and 59 um.
     - clock_gap rows at the four corners in the clean-clone .ci/run of commit 089f7b2, and at the crossings on commit 81a7b9f (3.67 to 4.87 ns)
