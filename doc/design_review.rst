Design review
=============

The plan was read by reviewers who had no part in it, working cases by hand algebra and small charge-balance iterations. No circuit was simulated for the review. Each finding below was fixed in the plan before design started, and no limit was eased. The last column names the run or test that covers the finding.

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
     - health monitor start-up case (not built yet, listed as pending)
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
     - health monitor bench (not built yet, listed as pending)
   * - S2
     - RUN rises just after a falling CLK edge, which also ends phase 1, so RUND is released a few gate delays before the first rising edge of STB. Routed flip-flops can then see the edge during recovery, and a one-hot start-up state can lose its bit.
     - degrades margin
     - Reset is asserted asynchronously and released through two flip-flops clocked by STB, and the flow constrains recovery and removal from RUND to STB.
     - health monitor reset test and flow (not built yet, listed as pending)
