Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that is now in the netlist, layout or bench. The entries of the first cut give schematic figures from runs of the tree of the time and name no run. Later entries name the run that made each figure and say whether it comes from the schematic or the extracted core.

Bias
----

Plain beta multiplier spread too far
   Its current goes as 1/(mu R^2), and the rppd temperature coefficient is only about +170 ppm/K, so the current spanned 0.68 to 1.18 of its typical value over the four corners. rhigh would be worse. A second branch now places the gate-source voltage of a wide, weakly inverted NMOS across rppd. That current falls with temperature, and the two are summed at a ratio of about 0.6 to 1, which holds the outputs within -9 % to +11 %.

A flat temperature curve that was not real
   The first sizing looked flat over temperature only because the mirror NMOS was in triode. The loop was resized for about 0.35 V of overdrive with vp well above vn, and device regions are now checked before a flat point is trusted.

RDY ahead of the output current
   The ready detector sensed the loop current, which settles before the second branch has charged its drive node, so RDY rose about 130 ns before there was any output current. The detector now compares a copy of the output current with a copy of the loop current, is precharged while EN is low, and RDY also waits for the start-up kick to end.

Local loop of the second branch
   Its drive node and resistor node gave two poles about 50 MHz apart and 48 degrees of margin at ff_cold. A 4u/4u NMOS gate capacitor on the drive node makes a dominant pole and 76 to 78 degrees of margin, at the cost of about 100 ns of start-up.

Zero-current state
   Without the kick the loop stayed off through a slow ramp. The kick path is gated by EN, so it never fights the power-down clamps.

Follower
--------

Offset step at the low end
   When the NMOS pair turned off, the bottom mirror carried up to 62 uA, and its 7.8 kOhm degeneration drove the bottom sources into triode. A 9 mV drain mismatch then gave a -9 mV offset step between 0.5 and 1.0 V. The degeneration was cut to 3.9 kOhm, the devices widened to 40u/1u and the cascode bias diode narrowed. The offset now moves by less than 0.6 mV over the range.

Current with the bias off
   With IBN and IBP dead and RUNB low, the output gates floated and drew 63 uA at ff_cold. A bias-off detector now parks both output gates. Its first version put VDD across the class-AB control pair, whose gates still floated, and drew 45 uA, so the detector also shorts the two class-AB stacks to their rails. The follower then draws about 1 nA.

Phase margin when hot
   With 75 uA of quiescent current in the output stage the margin was 55.6 degrees at 3.0 V and 125 C, because the output gm falls when hot. The diode-stack ratio went from 1/8 to 1/10, which gives 95 uA and at least 61.8 degrees for about 20 uA more supply current.

Weak preset park
   With a 2 um park PMOS, gate_p sat only 0.27 V below VDD at ss_cold while it fought the 40 uA cascode current. The device was widened to 4 um.

Input capacitance over the range
   The capacitance on INP rises by about 12 fF where the NMOS pair hands over near 0.7 V and by about 19 fF near VDD - 0.8 V, where each pair is in moderate inversion with its tail in triode. The PMOS well is bootstrapped to the common source and the loads are degenerated, but the span is 17.7 to 20.6 fF against 5 fF over the four corners (schematic, follower_cin with `signoff sim` on commit 7295653). Probes on the two INP gates showed that the whole variation is the two input devices: with hv devices a pair must turn off inside 0.5 V to VDD - 0.5 V, and while it does its source is pinned and its channel charge is taken from f. Three attempts are recorded, none adopted (schematic, in scratch copies of the follower, same benches):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - cin_variation_ff (tt, ss_cold, ss_hot, ff_cold)
        - Offset sigma (tt)
        - Cost
      * - A quarter of the pair area
        - meets 5 fF
        - near 5 mV, misses the 3 mV row
        - none
      * - Drains bootstrapped from the common source through cascodes and level shifters
        - 21.2, 20.2, 20.3, 22.4
        - 2.04 mV
        - 8 devices, 20 uA
      * - Pair wells driven from the output, pairs reshaped to the same area and short channels, Miller capacitors doubled
        - 12.6, 10.3, 13.3, 12.6
        - 2.96 mV
        - an isolated p-well, 2 bias units, 2 rppd, 213 um2 more MIM, 13 uA

   The row stays on the pending list at 17.7 to 20.6 fF. Its cost to the map is inside the whole-circuit figures, which carry the real input: on the extracted core the branch slopes differ by 0.006 at tt and the residual is 1.6 mV at tt and 2.3 mV at ss_hot (5 MHz map runs of the option comparison below), against 10 mV.

Slope of the map below the target
   The first whole-circuit run at tt gave b_fit = 1.439 (branch slopes 1.439 and 1.465) with a unity-gain follower, against the aim of 1.50 +- 0.02. The network parasitics took about 0.033 (a run with an ideal buffer stand-in gave 1.467) and the varying input capacitance of the follower most of the rest. The feedback input now reaches the pairs through a divider of 21 equal rhigh units, one over twenty, so the closed-loop gain is 1.05. The gain row has only a lower bound, and the offset bench reads the pair input behind the divider.

Drawn core
----------

Parasitics of the switch network above their budgets
   The extracted core (`signoff run signoff/ulumap_core.toml` on commit 63d992d) puts 8.0 fF from node b to the rails, 8.8 fF from c, 9.9 fF from d and 8.1 fF from e, against budgets of 8, 5, 4 and 4 fF. The three Metal5 bottom plates of C3 alone give d about 6 fF, and every capacitor's units spread over three rows of the array to keep its centroid at the centre. Node F carries 7.2 fF to the rails and 13.2 fF to the shield on VG. The map slope fell from 1.52 and 1.51 on the schematic without wire loads to 1.475 and 1.469 on the extracted core at tt, and a from 0.486 to 0.439. V1 was not moved and the gain divider was not retuned: the window in which no three equal bits can follow is centred near a VDD, and with the extracted slopes it runs from 0.442 to 0.503 VDD at tt, so V1 at 0.472 VDD sits 99 mV inside it (5 MHz map, option comparison below).

Phase margin lost to the follower's wiring
   The first drawn follower gave core_follower_pm of 45.7 degrees at ff_cold, against 61.6 on the schematic without wire loads, with the mid-range crossover at 105 MHz (`signoff run signoff/ulumap_core.toml` on the first assembly). The class-AB nets ran between the two halves of the follower on Metal3 tracks 0.8 um apart, which gave 18 fF from float_bottom to float_top, 17 fF from gate_p to float_bottom and 16 fF from gate_p to gate_n, and gate_p carried 54 fF in all. The nets were moved to Metal4 feeds at least 1.8 um apart and single Metal3 spines near their devices, which brought gate_p to 17 fF and the margin to 52.3 degrees. The rest is capacitance to the rails that the floorplan sets, so the Miller capacitors were enlarged from 160 to 216 fF. The drawn core now gives 64.9, 65.8, 66.0 and 62.1 degrees at tt, ss_cold, ss_hot and ff_cold, and the extracted follower settles a 1.2 V step in 39.4 ns or less (follower_step on that netlist, four corners).

Node c under its extracted name
   The first map run on the extracted core stopped at its write command, because node c of the drawn core is xcore.xswitch_c in the flat extracted netlist and xcore.xswitch.c in the schematic, and signoff does not rename saved vectors. The deck now saves both names, ngspice skips the one that is absent, and the post step reads whichever is there.

Crossings
---------

No block stopped working or missed a row at the twelve crossings of `make crossings` on commit 34fa689 (extracted core, keepers and long-deck options of commit 133f6c4; generated into the Crossings document). The threshold of the comparator moves most with the NMOS-PMOS skew, from 0.454 VDD at fs, -40 C and 3.6 V to 0.490 VDD at sf, 125 C and 3.0 V, and the window of the slopes fitted there moves with it, so V1 keeps at least 37.3 mV from the nearer edge (sf_hot_3v0) and no run holds three equal bits. The branch slopes stay within 1.453 and 1.481, the phase margin at or above 61.7 degrees, the settling at or below 40.7 ns and HD's hold after STB at or above 6.3 ns. The phase split's edge skew is -9.7 to 34.9 ps. The 10 MHz sweep with mismatch (`make sweep10` on the same commit, the 10 MHz sweep document) gave b_fit from 1.452 to 1.468, residuals of at most 3.46 mV and a V1 margin of at least 67.5 mV in its twenty runs, with no run of three equal bits. The cells and the benches that both targets run are unchanged since that commit. Earlier runs met every row as well (crossings on commits f4668f3 and 2b0a328, the sweep on f4668f3). An earlier run of the crossings, before the long decks ran their start-up at the sign-off tolerance, stopped at the RDY edge at sf_cold_3v6, and one on commit ab0fcdf and one on bae294e each stopped a map run after the start-up (see the entries on timestep failures, the phase split and the clock input edge below).

Model
-----

Noise runs after a save list
   The model bench's block deck first stopped at its capacitance sweep with "RHS invalid", because the save list of its DC sweeps left out the current of the source on f, and then at its first .noise with "no data saved for Noise analysis", because ngspice keeps that save list for the noise analysis too. The deck now saves vin#branch and clears the list (delete all) before the noise runs, which also switch to the default solver, since KLU breaks .noise.

Charge term of the model
   The capacitance on f spans 152.8 to 170.5 fF over 0.2 to 0.8 VDD at tt (model bench with `signoff sim` on the tree of commit 24e44ff, extracted core), so the charge on f departs from its straight line by up to 3 fC, 20 mV on C_f. In fits of the same ten network steps at tt (a run of the network deck by hand, with the netlists that `signoff sim` extracted from the same layout), the steps left a residual of 1.91 mV that bends with the state when q(x) was left out. With q(x) / C_f taken out first it fell to 1.40 mV, and with the sign of q reversed it rose to 4.77 mV, so the term enters with the sign of the equation.

Timing slips that leave the slope alone
   The first candidates for the planted model fault were slips of the non-overlap delay, but none moved the transistor map's branch slopes by more than 0.01 (60-iteration map runs with `signoff sim` on a copy of commit 34fa689). The rppd of the delay written ten times too long gave gaps of about 20 and 31 ns and moved the slopes by 0.005 at most at ss_hot, a 2 pF load on the delayed phase 2 cut phase 1 to 50.9 ns and moved them by 0.006, and even a CLK high time cut to 24 ns (phase 1 of 20.2 ns) moved them by 0.010 at tt, because the follower settles in about 40 ns and plate b with a time constant of about 9 ns. The planted fault is therefore a wrong net in the non-overlap stage, which lets phase 2 start 0.18 to 0.35 ns before phase 1 ends and moves the high branch by -0.030 to -0.082 (Model document, Planted fault).

Clock generator and comparator
------------------------------

Runs of three equal bits at ss_hot
   With V1 at VDD/2 the sampled map at ss_hot held runs of three equal bits (three ones) in all four mismatch samples, and the clock-stop bench there gave a longest run of 3. The network gives a = 0.466 rather than 0.5 (an ideal-buffer run of the network alone gave 0.471), while the gain trim brings b to 1.49. Three ones in a row become possible once V1/VDD exceeds a (1 + b1) / (b1^2 b0 - 1), about 0.492 with the fitted branch slopes, and three zeros once it falls below b0^2 a / (b0^2 b1 - 1), about 0.443. V1/VDD was 0.500 at tt and 0.509 at ss_hot. The first inverter's NMOS was widened from 0.75 um to 1.1 um, which puts V1/VDD at 0.470 (tt), 0.473 (ss_cold), 0.479 (ss_hot) and 0.462 (ff_cold) in a DC sweep of the two inverters.

RUN stuck high
   The internal synchroniser output was named run, which SPICE does not tell from the port RUN, so the flip-flop fought the output driver. The internal node is now running.

Slow decisions near the threshold
   With a 0.3/10 um first inverter (1.6 uA), an input 20 mV above V1 that arrived from 0.4 V below was still undecided at the end of phase 2, because near the trip point the speed is gm over the load on the inverter output. The first inverter is now 0.75/4 um and 3/4 um (about 10 uA, 2.5 mV sigma) with a minimum second inverter, which resolves 5 mV within 61 ns at every corner.

Timestep failure in the timer
   The ff_cold run stopped with a timestep failure at IBC while a timer ramp crossed the slow detector's trip point. Weak PMOS pull-ups now snap a tripped ramp to VDD, and IBC carries a 5 fF wire load.

Plate b driver
   At L = 1.2 um the H edges were 22 ns at tt and plate b needed about 74 ns to settle to 1 mV, against a 78 ns phase. The driver is now L = 0.6 um, which gives 12 ns edges at tt and keeps its output resistance above 4.6 kOhm at ff_cold.

Non-overlap gap too short
   A 21 kOhm rppd with 96 fF gave a 2.66 ns gap at tt. The delay is now 26 kOhm with 150 fF, which gives 3.2 to 5.7 ns over the corners. Those figures had 30 fF on each phase line, and the whole circuit later gave less at ff_cold (Non-overlap gap below 3 ns at ff_cold, below).

END released before VDDD reaches 90 % on a slow ramp
   The first delay after the detector charged 133 fF from a 1:4 copy of IBC and released END about 1.4 us after the trip. On the 100 us VDDD ramp END rose 3.6 to 25.5 us before VDDD reached 90 % of its level (clean-clone .ci/run of commit d491445), and from the lowest trip then seen, 742 mV at ff, 125 C and 3.0 V, VDDD needs 33.8 us more to reach 90 % of 1.32 V. The delay now charges a 450 fF cap_cmim from a 1 um by 40 um PMOS on IBC, about 12 nA, up to the VDD/2 trip of a long inverter whose weak pull-up snaps the node. The detector still empties the node while VDDD is below the trip, and EN low still holds it empty. END rises 58.0 to 70.4 us after the trip at the four corners and 43.8 to 90.6 us at the crossings, and it stays low for 31.3 to 62.5 us after VDDD reaches 90 % on the slow ramp at the corners and at least 31.6 us at the crossings (signoff sim of end_power_on on commit 2528e1d at each corner and at the crossings of crossings/crossings.toml with ff and fs at 125 C, 3.0 V and 1.32 V added; fs_cold_3v0, fs_cold_3v6, sf_cold_3v6 and ff_cold_wcs on commit 66ff701). The shortest delay, at ss_hot_bcs, and the longest, at ff_cold_wcs, follow IBC, which moves with the bias resistor corner. The bench now runs to 200 us, past the latest END edge at about 156 us (ss_cold), and its run at tt took 164 s of CPU against 73 s before (signoff sim at tt on commits 66ff701 and 9fa7046, one host).

Timestep failure of end_power_on at a crossing
   At the fs crossing at -40 C and 3.0 V the bench stopped with a timestep too small at node en while VDD passed 0.59 V on its ramp, first in the case with VDD first and, with a 10 fF route estimate on EN, in the case with VDDD first (`signoff sim` of end_power_on with crossings/crossings.toml on commit fa1e168). The default solver instead of KLU and a 1 ns print step did not help, a 5 ns step limit did, and a 10 ns limit is enough, so the bench now runs with 10 ns in place of 20 ns. Its figures at the four corners moved by at most 0.016 us. A run that stops early now prints no figure at all, where the first bench printed figures of 0 from the part that it had.

Detector trip below its row at hot crossings
   The detector trips where the NMOS on VDDD carries a copy of IBC, so its trip follows that NMOS's threshold and the size of the copy. The first detector, 0.25 uA into a 0.3 um by 5 um NMOS in weak inversion, tripped at 833 to 917 mV at the corners but at 742 mV (ff, 125 C, 3.0 V), 779 mV and 783 mV (fs, 125 C, 3.0 V and 3.6 V), below the 800 mV of end_power_on_trip. Three designs were tried:

   .. list-table::
      :header-rows: 1

      * - Detector
        - Corners
        - Crossings
        - Run
      * - 0.625 uA into a 0.3 um by 2.5 um NMOS, near the current at which its falling mobility makes up for its falling threshold (now in the netlist)
        - 836 to 921 mV
        - 776 mV (ff, 125 C) to 942 mV (ss_hot_bcs)
        - signoff sim of end_power_on on commit 2528e1d
      * - NMOS of 2.5 or 5 um length at 0.625 or 1 uA, its gate lifted above VDDD by a 0.25 uA copy of IBC in rppd (52 to 156 mV)
        - no size inside 800 to 950 mV at every corner and crossing, spread at least 146 mV
        -
        - ngspice runs of the candidates beside the schematic bias on a 100 us VDDD ramp, commit 9fa7046
      * - VDDD against IBC through rppd, the reference of a comparator (the reference alone was run)
        - reference 845 to 887 mV
        - reference 798 mV (ff_cold_wcs) to 970 mV (ss_hot_bcs)
        - the same runs

   The spread left is mostly IBC itself, which moves by about 35 % between the resistor corners at one MOS corner (the 1:80 copy gives 11.0 nA at ss_hot and 14.8 nA at ss_hot_bcs), together with the NMOS process. A trip that holds to 800 to 950 mV needs a reference that is flat over process, temperature and the resistor corners, which the bias does not give. The row is met at the four corners and at every crossing except ff at 125 C (776.0 mV at 3.0 V with VDDD at 1.08 V, 776.5 mV with 1.32 V), which is listed with its figures. The delay covers that trip: END stays low for 34.3 us after VDDD reaches 90 % of 1.32 V there.

Leakage of the delay node read at the inverter trip
   The bench holds a copy of the delay node with every supply up and reads the leakage of the devices on it with the mirror's gate at VDD, then the charging current with IBC from a bias. Held at VDD/2, the node sat at the inverter's trip, the weak pull-up conducted, and the bench read 9 uA of leakage at tt (signoff sim of end_power_on at tt on the work tree after commit 9fa7046). The node is now held at VDD/3, below every trip. The leakage is then at most 79.8 pA (ff, 125 C), 0.75 % of the 10.7 nA that charges the node there, and 36.5 pA (0.32 %) at fs, 125 C (the runs of commit 2528e1d).

Clock burst in the VDDD-first case
   To time RUND after EN, the VDDD-first case ran ten clock periods after EN. The clock then stopped, the clock-loss timer fired about 2 us later, and at ff_cold_wcs the run stopped with a timestep too small at node en_c at 12.6 us (signoff sim of end_power_on on commit 2528e1d). The burst was removed, so the bench again runs that case with CLK held low. The burst runs that did finish gave RUND 0.40 to 0.60 us after EN with CLK starting 0.1 us after EN. Timed from the start of the run, RUND first came out 7.7 us ahead of EN at ss_cold: with VDDD up before VDD, RUND passed half of VDDD's level 0.33 us into the run, while VDD was still at 0 V and VDDD below the thresholds of the copies. END was low then. The bench times RDY from EN.

VDDD copies below 0.8 V
   Earlier notes said that the VDDD gates work from about 0.6 V. STB, RUND and END are sg13_hv inverters on VDDD, and a short run found that at 0.6 V nothing toggles at ss, fs or sf at -40 C, nor at 0.7 V at ss_cold. The bench vddd_copies ramps VDDD from 0.5 V to its level in 8 us with the clock running and drops EN for 0.4 us near 0.79 V. At ss_cold STB and RUND settle within 10 % of their rails from 780 mV of VDDD on (signoff sim of vddd_copies at ss_cold on commit 2528e1d), below the lowest trip of the row, and an edge of RUND there takes about 45 ns. At -40 C and 3.0 V they settle from 686 mV at fs and 723 mV at sf, and at ff, 125 C from the start of the ramp at 0.5 V (signoff sim of vddd_copies with the crossings on commit 66ff701). The row vddd_copies_clean holds the figure to 800 mV at ss_cold. The trip of 776 mV at ff, 125 C lies below that figure, but the devices there are fast.

First runs of vddd_copies
   The first run stopped on a division by zero, because VDDD starts at 0 V and the levels were divided by it. Levels sampled 40 to 80 ns after each clock edge then caught the 45 ns fall of RUND at 0.79 V as an error. The bench now divides by at least 0.1 V, and it samples 60 to 95 ns after each edge.

Health monitor and its flow
---------------------------

Counter named after a keyword
   The first RTL named the proportion counter matches, which is a SystemVerilog keyword, and Icarus stopped with a syntax error at its declaration. The counter is now match_count.

Two revisions of the standard-cell Liberty
   The platform of the stock flow carries copies of the slow and fast Liberty that are an older revision than the PDK's (footprint names and pin capacitances differ). The flow now reads the PDK's files for synthesis and both corners, so that the timing that the flow repairs is the timing of the PDK's views.

HD's setup moves with the orbit
   The first constraints took HD's input delay from the smallest hd_setup at 10 MHz in the clean-clone CI run of commit 5c3c91d (71.38 ns). In the run of commit d491445 the same figure was 44.52 ns at tt, because HD settles late only when the state passes close to V1 and the comparator decides slowly, which depends on the orbit of each run. The input delay now takes the bound, one phase 1 of 43 ns at 10 MHz and 45 % duty, since HD can't settle later than the latch closing at the start of phase 1. The flow still closes with it (4.75 ns of setup and 0.116 ns of hold slack, `signoff sim` of health_flow on the final tree).

Drivers without parasitics
   The per-corner timing script stops when a driver has no parasitics, and the SPEF of the routed block left four unannotated: the dummy loads that the clock tree builder adds for balance (clkload0 to clkload3), whose outputs drive no net. The check now passes only drivers with no load pins, counting a port as a load.

Benches
-------

Operating point of the whole chip
   The map bench first started from a DC operating point with the supplies up. ngspice could not find it (gmin and source stepping both failed, then the transient operating point), because the flip-flops and latches have no unique state. The supplies now ramp from zero in 0.5 us, so the first operating point is the unpowered one, and EN rises after the ramp.

Timestep failures at slow logic edges
   Two of the 34 map runs of the first full sign-off run (ff_cold mismatch sample 4 and tt at 10 MHz) stopped with a timestep failure about 0.2 us after EN rose, while RDY was rising, and the clock-stop run at ff_cold later stopped the same way while the clock-loss timer tripped. ngspice named node en each time, although en was steady. EN and CLK first got 10 fF wire estimates for their routes from the pads, and the simulator options became method = gear, reltol = 1e-4, rshunt = 1e12, abstol = 1e-11, vntol = 1e-7 and trtol = 3, but a later run (tt mismatch sample 2) still stopped at the RDY edge. Moving the gate of the ready precharge PMOS off the EN pin removed the failure in a diagnostic run, because the fast swing of ready_sense coupled through that gate into the pin. EN now drives one inverter in the bias and one in the clock generator, and every inner gate hangs on a buffered copy. With the buffer, the five runs that had failed (four cut to 2 us after the failure points, and the ff_cold clock-stop run to 13 us) completed both with and without trtol = 3. The options stay, at about a quarter more time a run.

Leak on f in the clock-stop bench
   The first clock-stop bench pulled node f toward VSS through 3 MOhm for the whole run. That is about 0.5 uA, which moves C4 by about 0.75 V in one clock period, so the map stayed near the low rail from the start and the longest run of equal bits was 17. The leak now goes through an NMOS switch that the bench turns on only while the clock is stopped.

Timestep failures at reltol = 1e-3
   At reltol = 1e-3 the map run stopped with a timestep too small between 1.2 and 5 us, and ngspice named node en or clk. Those are only the first nodes in its list; each failing point was an edge of the start-up logic. The bias and clock generator alone failed at the RDY edge (1.23 us), and two of the clock generator's flip-flops alone, clocked from a pulse through 1 kOhm, failed within 0.5 us. Without their keepers the flip-flops ran 20 us, with 10 ns clock edges they ran, and with the charge tolerance of ngspice lowered from its default of 1e-14 C to 1e-16 C they ran too. Every logic node of the clock generator swings only about 3 to 10 fC, which suggests that at the default the truncation-error check does not follow a keeper or a cross-coupled pair through its regeneration and the step runs across it. A Schmitt trigger on the ready detector first removed the RDY case, but with the lower charge tolerance it became the one failing start-up of thirteen on the extracted core, so it was taken out again. With chgtol = 1e-16 the map run of the crossing sf_cold_3v6 still stopped at the RDY edge (1.22 us, extracted core). A buffer on RDY in the clock generator removed that case, but three of 24 start-ups to 3 us at the twelve crossings (5 and 10 MHz) then failed at the RDY edge or the first synchroniser edges (1.22 to 1.37 us), and one such deck passed or failed with nothing changed but the list of saved vectors. None of these circuit changes removed the failures, so the long decks run their start-up at the sign-off tolerance (reltol = 1e-4) and loosen it only for the periods that they judge (ngspice stop, option and resume in the deck). The failures after the start-up were later traced to the phase split (Phase split fought over its own nodes, below). The keepers of the clock generator's flip-flops were later reordered (Keeper stacks and the last options of the long runs, below), but with the whole deck at reltol = 1e-3 that did not remove the start-up failures either: four of 25 long runs then stopped with a timestep too small at node en, three of them at 1.17 to 1.18 us. The start-up stays at the sign-off tolerance.

Simulator options of the long runs
   A 7 us map run at the old options (reltol = 1e-4, trtol = 3, tt, schematic) took 16,979 accepted and 6,144 rejected time points and 78,077 Newton iterations, so about 550 accepted points a period, a rejected step for every three accepted ones and 3.4 iterations a point. The accepted points fall mostly within 10 ns after each clock edge (about 190 after the rising edge and 230 after the falling one), and 86 % of the run time is spent evaluating the devices. The sign-off options are now klu, method = gear, reltol = 1e-4, chgtol = 1e-16, rshunt = 1e12, abstol = 1e-11 and vntol = 1e-7, with trtol at its default, and the map and clock-stop decks run at reltol = 1e-3 after their start-up. A 7 us run at reltol = 1e-3 took 65.5 s against 91.8 s with the old options (reltol = 1e-4, trtol = 3). KLU alone saves about 6 %, trtol = 15 failed at 10 MHz, and method = trap failed at the first clock edges. Two runs of the chaotic map follow different orbits, so their fitted slopes differ by the spread of the sampled states: the solver alone (KLU against the default, same tolerances) moved the branch slopes at tt by 0.0025 and 0.0028. The options were therefore compared at the same states, with python3 -m ulumap.mapcompare, which fits each branch of the reference run with a cubic and takes the slope and rms of the other run's deviation from it. On the extracted core, whole runs at reltol = 1e-3 (map runs with `signoff sim` on commit b73b7d3) against the old options gave:

   .. list-table::
      :header-rows: 1

      * - Run
        - Change of the low and high branch slope
        - Residual, reference and new
      * - tt, 5 MHz
        - -0.00004, -0.00020
        - 1.63 mV, 1.58 mV
      * - ss_hot, 5 MHz
        - -0.00001, -0.00015
        - 2.29 mV, 2.27 mV
      * - tt, 10 MHz
        - -0.00004, -0.00005
        - 1.61 mV, 1.56 mV
      * - ss_hot, 10 MHz
        - -0.00024, -0.00052
        - 2.54 mV, 2.68 mV

   Every change is below 0.002 in slope and 0.2 mV in residual. The fitted b_fit of the two runs differs by up to 0.0026 (ss_hot, 5 MHz), which is the spread of the orbits.

CPU time of the long runs
   With the options above, the clean-clone CI runs of commits 2060cfa and b0a9a66 took 256 and 246 CPU-minutes, above the 200 that a 2-core machine gives in CI's two hours. A map run at tt (5 MHz, extracted core) took 103,627 accepted and 36,576 rejected time points and 448,763 Newton iterations, 4.3 a point. Of its 480 accepted points a period, about 170 fall within 15 ns after the rising clock edge and 215 within 25 ns after the falling one; the rest, 2.5 every 5 ns, are set by the 2 ns step limit of the deck. Deck copies that differed from benches/map.sp only in that step limit and in the option line that loosens the tolerances after the start-up were run with `signoff sim` on commit 6573a07, eight at once on the 8 cores (CPU seconds of one run each):

   .. list-table::
      :header-rows: 1

      * - After the start-up
        - tt, 5 MHz
        - ss_hot, 5 MHz
      * - reltol = 1e-3, step limit 2 ns (before)
        - 589 s
        - 526 s
      * - step limit 10 ns
        - 559 s
        - 507 s
      * - vntol = 1e-6
        - 539 s
        - 484 s
      * - vntol = 1e-6, step limit 10 ns
        - 511 s
        - 463 s
      * - trtol = 10
        - 480 s
        - 436 s
      * - vntol = 1e-6, trtol = 10, step limit 10 ns
        - 441 s
        - 406 s
      * - chgtol = 1e-15
        - timestep too small at 5.60 us
        - 427 s
      * - vntol = 1e-6, trtol = 15, step limit 10 ns
        - timestep too small at 26.1 us (node clk)
        - 349 s

   The last one also stopped at 10 MHz at tt. The new set then passed at tt and ss_hot at 5 and 10 MHz and in the clock-stop deck, but `make crossings` on commit ab0fcdf stopped the map run at sf_cold_3v6 with a timestep too small at 6.193 us, so the failure was not confined to the start-up.

Phase split fought over its own nodes
   The failing sf_cold_3v6 run was repeated with every node saved (ngspice on the deck that signoff wrote, same options; it stopped at the same instant), and so was the trtol = 15 run at tt (clock generator and comparator nodes saved; it stopped at 26.106 us as before). Both stopped in the phase split of PH1, 3 to 6 ns after a clock edge, while its input on1 stood near mid-rail: in the first, on1 at 1.38 V, early at 0.70 V and late at 2.58 V; in the second, on1 at 2.03 V, early at 3.03 V and late at 0.75 V. The split had a cross-coupled pair of minimum inverters between its true and complement nodes, meant to align the two edges. Those inverters were as strong as the paths that drive the nodes: the minimum NOR behind on1 pulled late through the always-on pass gate against the pair's 3:1 PMOS, and the input inverter pulled early against the other one, so every phase edge went through 1 to 2 ns of contention at mid-rail and then a regeneration, and the step collapsed at the regeneration. The pair is gone: the input inverter's PMOS is 1.5 um (5:1), so its rise matches the pass gate's fall. The split_skew bench (the split alone, 30 fF on each output, `signoff sim` at the four corners) gives edge skews of 17 to 28 ps at the rising and -7 to 13 ps at the falling input, against -35 to -10 ps and 12 to 15 ps with the pair, so the edges stay as well aligned without any contention.
   With the new split, whole map runs at 5 MHz (`signoff sim`, eight at once on the 8 cores; the first five on commit bae294e, the last two on 2b0a328) gave:

   .. list-table::
      :header-rows: 1

      * - Run
        - CPU
        - b_fit, branch slopes
        - Residual
      * - tt, reltol = 1e-3 after the start-up, step limit 2 ns (the options before)
        - 521 s
        - 1.4680; 1.4747, 1.4680
        - 1.70 mV
      * - tt, vntol = 1e-6, trtol = 10, step limit 10 ns
        - 433 s
        - 1.4672; 1.4757, 1.4672
        - 1.68 mV
      * - ss_hot, the options before
        - 487 s
        - 1.4731; 1.4749, 1.4731
        - 2.19 mV
      * - ss_hot, vntol = 1e-6, trtol = 10, step limit 10 ns
        - 399 s
        - 1.4724; 1.4756, 1.4724
        - 2.26 mV
      * - sf_cold_3v6 (the crossing that had failed), vntol = 1e-6, trtol = 10, step limit 10 ns
        - 455 s
        - 1.4713
        - 1.19 mV
      * - tt, trtol = 10, step limit 10 ns
        - 422 s
        - 1.4677; 1.4750, 1.4677
        - 1.54 mV
      * - ss_hot, trtol = 10, step limit 10 ns
        - 397 s
        - 1.4720; 1.4760, 1.4720
        - 2.20 mV

   The split alone took 11 % and 7 % off the run at the options before (589 s to 521 s at tt, 526 s to 487 s at ss_hot), and moved the branch slopes by at most 0.0009 against the old split at the same states (python3 -m ulumap.mapcompare).

Failure at a clock input edge
   With the new split and vntol = 1e-6, trtol = 10, `make crossings` on commit bae294e stopped the map run at fs_cold_3v6 with a timestep too small at 6.1007 us, 0.66 ns into a rising clock edge; of the ten crossings whose map runs had ended when that run was stopped, it was the only failure. A trtol = 15 run at tt with the new split (vntol = 1e-6) had stopped the same way at 35.70 us. Repeated with every node saved, both show the same picture: a 10 ns step up to the edge, steps of 0.22 and 0.44 ns after it, the clock input inverter half-way, and the internal node of the run synchroniser's slave keeper (between the clocked PMOS and the one driven by q) 0.24 V above VDD, pushed there through the clocked device's overlap capacitance while both devices are off. More Newton iterations a point (itl4 = 40) stopped at the same instant. vntol back at 1e-7, trtol back at 7, or the keeper stacks reordered (clocked device next to the stored node) each passed that edge in runs to 6.4 us, but each of these changes the orbit from the start of the loosened part, so those runs show no more than that. The long decks were then set to loosen only reltol (1e-3) and trtol (10) after the start-up, with the 10 ns step limit, and vntol at the sign-off's 1e-7 (commit 2b0a328). Against the options before, at the same states, that moved the low and high branch slopes by +0.00025 and +0.00012 at tt and by +0.00003 and +0.00007 at ss_hot, b_fit by 0.0003 and 0.0011 and the residual by -0.16 mV and +0.01 mV, all within 0.002 and 0.2 mV; at 10 MHz it was not compared on the new split. The clock-stop deck has the same option line.
   The clean-clone `.ci/run` of commit 023025f with those decks took 26.8 minutes of wall time and 181 CPU-minutes (10,850 s of user and 26 s of system time), but two of its 25 long runs stopped with a timestep too small, so it ended in SIGNOFF FAIL: the map run at tt, mismatch sample 1, at 19.49 us, and the clock-stop run at ss_cold at 26.39 us. The first, repeated with the clock generator and comparator nodes saved, stopped late in phase 2 while the comparator's threshold inverter, its second inverter and the latch all stood near mid-rail (G close to V1), after steps of 3 to 5 ns that the 10 ns limit and trtol = 10 allowed; the second was not repeated. Every failure seen after the new split thus followed a loosened step size (trtol = 10 or 15 with the 10 ns limit), at a clock edge or at a slow high-gain crossing. The long decks are back at reltol = 1e-3 alone after the start-up, with the 2 ns step limit, the settings of the two green CI runs; the new split stays. The whole run is then expected near 230 CPU-minutes (the tt run takes 521 s against 422 s with trtol = 10), which is above the 200 that a 2-core machine gives; that budget stays unmet.

Keeper stacks and the last options of the long runs
   The CI run of commit f292f66 (long decks at reltol = 1e-3 alone after the start-up, 2 ns step limit) was green in 35.1 minutes (2,105 s); its CPU time was not recorded. Where the time of a period goes was read from a map run at tt on that commit: about 453 accepted time points a period at reltol = 1e-3, against about 1,070 at 1e-4, of which about 150 fall within 11 ns after the rising clock edge and about 200 between 90 and 110 ns, around the falling edge; the two delay cells of the clock generator account for about 17 % of the points, and the start-up to 2.4 us holds about 7,850.

   Three variants of the loosened part were then run with `signoff sim` on copies of the decks and the clock generator on commit f292f66, eight runs at once on the 8 cores:

   - trtol = 10 after the start-up with the 2 ns step limit kept (old keepers): all 25 long runs of CI, the twelve crossings' map runs and the 5 and 10 MHz pair at ss_hot completed. At the same states (python3 -m ulumap.mapcompare) it moved the low and high branch slopes by +0.00005 and +0.00007 at tt and by +0.00013 and -0.00034 at ss_hot, and the residual from 1.698 to 1.625 mV at tt and from 2.19 to 2.30 mV at ss_hot. A map run took 519 s of CPU at tt and 503 s at ss_hot, against 614 s and 562 s before (timing spread about 4 %).
   - The keepers of the clock generator's flip-flops reordered so that the clocked device sits next to the stored node, since the node between a clocked device at the rail and the data device floated while both were off and was pushed past the rail through the clocked device's overlap capacitance (Failure at a clock input edge, above), and the whole deck at reltol = 1e-3, trtol = 10 and vntol = 1e-6 from the start: four of the 25 long runs stopped with a timestep too small at node en (the map runs of ff_cold mismatch samples 1 and 2 at 1.17 to 1.18 us, the clock-stop run at ff_cold at 1.18 us and the one at ss_cold at 5.694 us, 1.95 us into the clock stop, as the clock-loss timer trips). The other 21 gave b_fit from 1.463 to 1.475, no run of three equal bits and a V1 margin of at least 70 mV, in 10,126 s of CPU together. Whole runs at 1e-3 from the start took 503 s at tt and 476 s at ss_hot in the same comparison as above, so the start-up at the sign-off tolerance costs about 3 %.
   - The reordered keepers, the start-up at the sign-off tolerance and reltol = 1e-3, trtol = 10 and vntol = 1e-6 after it, with the 2 ns step limit (commit 133f6c4): the four runs that had stopped in the second variant completed (the map runs at ff_cold, nominal and mismatch samples 1 and 2, with V1 margins of 68.7 mV and more, and the clock-stop runs at ff_cold and ss_cold; none held three equal bits). Against commit f292f66 at the same states:

   .. list-table::
      :header-rows: 1

      * - Run
        - Change of the low and high branch slope
        - Deviation rms at the same states, reference and new
        - b_fit and residual of the whole run, reference and new
        - CPU of the 5 and 10 MHz pair (with extraction and post step), reference and new
      * - tt, 5 MHz
        - -0.00008, +0.00034
        - 0.337, 0.322 mV (low); 0.183, 0.230 mV (high)
        - 1.4680, 1.4652; 1.698, 1.701 mV
        - 1,227 s, 1,053 s
      * - tt, 10 MHz
        - +0.00027, -0.00021
        - 0.376, 0.403 mV; 0.308, 0.309 mV
        - 1.4646, 1.4623; 1.751, 1.576 mV
        -
      * - ss_hot, 5 MHz
        - -0.00007, -0.00006
        - 0.264, 0.268 mV; 0.438, 0.455 mV
        - 1.4731, 1.4727; 2.191, 2.228 mV
        - 1,136 s, 974 s
      * - ss_hot, 10 MHz
        - -0.00147, +0.00019
        - 1.826, 1.761 mV; 0.797, 0.721 mV
        - 1.4580, 1.4569; 2.838, 2.583 mV
        -

   Every slope change at the same states is below 0.002, and every deviation rms moves by less than 0.07 mV. The whole-run figures follow different orbits: b_fit at tt, 5 MHz differs by 0.0028, which is the spread of the orbits (the solver alone moved the slopes at tt by 0.0025 and 0.0028, Simulator options of the long runs, above), and the residual at ss_hot, 10 MHz by -0.26 mV. This set stands; it takes about 14 % off each long run against commit f292f66. The clean-clone `.ci/run` of commit 133f6c4 with it was green in 37.6 minutes and took 240 CPU-minutes (14,375 s of user and 39 s of system time), still above the 200 that a 2-core machine gives. The two map runs at tt (5 and 10 MHz) took 974 s of CPU alone on two cores (`signoff sim` under taskset) against 1,053 s with eight other runs sharing the 8 cores, so a 2-core machine would need roughly 220 CPU-minutes, an estimate. This is the third recorded attempt at the CPU budget (reltol = 1e-3 after the start-up, 246 and 256 CPU-minutes; trtol = 10 with a 10 ns step limit, 181 CPU-minutes but two stopped runs; this set, 240), so the budget stays in signoff/pending with this figure until the whole specification is built. The crossings and the 10 MHz sweep were not repeated with these keepers and options.

A parameter named ln
   A .param called ln shadows the built-in function and breaks the PSP model cards with "Undefined parameter [l]". Bench parameters avoid the names of ngspice functions.

Clock generator simulation cost
-------------------------------

Where a map period's CPU goes in the clock generator
   At commit 9fa7046 the clock generator holds 143 of the circuit's 306 MOS devices (the END subcircuit has an EN inverter of its own). It was profiled part by part on diagnostic copies of the tt map deck that `signoff sim` wrote for that commit (run.sp and cells.spice, extracted core), cut at 20 and at 60 periods after the 2.4 us start-up. In each copy one part of ulumap_clockgen was replaced by an ideal stand-in, and the deck's options, tolerances and step limit were left as they are. A part that only buffers became an ideal follower of its input (a B-source, the supply times a tanh of the input, no delay). A part that sets timing became PWL sources with the edges of the unchanged deck, each a linear ramp through its 10 % and 90 % points. The gate load of the removed devices stays on the remaining nodes as capacitors. The reference with every part ideal drives PH1, PH1B, PH2, PH2B and STB with complements switching at the same instants, RUN, RUNB, RUND and END with single steps, and terminates IBC with a resistor at the voltage of its diode. Each copy was run twice with ngspice 45 on one thread, three at once on an 8-core host shared with other jobs, on 24 December 2026. One period is (CPU60 - CPU20) / 40 and the start-up CPU20 - 20 periods, and CPU times are the mean of the two repeats, which differed by up to 0.28 s a period. Accepted points and Newton iterations come from ngspice's rusage and were the same in both repeats. The last two rows were run once.

   .. list-table::
      :header-rows: 1

      * - Part replaced
        - MOS removed
        - Start-up CPU
        - CPU a period
        - Accepted points a period
        - Newton iterations a period
      * - None (as written)
        - 0
        - 48.6 s
        - 2.15 s
        - 385
        - 1,615
      * - Run synchroniser flip-flops xs1 and xs2 (running from a step)
        - 40
        - 40.8 s
        - 1.82 s
        - 385
        - 1,627
      * - Clock-loss timer, diode xpd kept for END (fire at VSS)
        - 14
        - 41.3 s
        - 2.05 s
        - 386
        - 1,653
      * - Non-overlap gates and RC delays (on1 and on2 from sources)
        - 18
        - 39.1 s
        - 1.78 s
        - 395
        - 1,467
      * - Split buffers and run drivers (followers)
        - 24
        - 39.4 s
        - 2.02 s
        - 385
        - 1,635
      * - VDDD copies of STB and RUND (followers)
        - 8
        - 43.1 s
        - 2.06 s
        - 380
        - 1,569
      * - END detector and delay (END from a step)
        - 18
        - 37.9 s
        - 2.12 s
        - 382
        - 1,604
      * - Every part (ideal phase sources)
        - 143
        - 13.1 s
        - 0.72 s
        - 297
        - 990
      * - Clock input inverters (ck and ckb as followers of CLK)
        - 4
        - 45.8 s
        - 2.29 s
        - 386
        - 1,646
      * - Whole phase path, from the phase nand to the VDDD copy of STB (phases and STB from sources)
        - 38
        - 37.0 s
        - 1.57 s
        - 362
        - 1,302

   In every copy the CPU of a period follows Newton iterations times MOS count within 6 %, at 4.4 us a device and iteration on this host. Each stand-in saved roughly its share of the devices, and only the non-overlap stage also saved iterations: without its NOR gates and RC delays a period needed 9 % fewer iterations and 103 rejected steps against 128, although its two sources added 10 accepted points with breakpoints of their own. The other parts moved the iterations by -3 % to +2 %, the clock input inverters included. The flip-flops are the largest part, 40 devices that are clocked at every edge while their data stands still through a run, and their stand-in took 15 % off a period. The generator adds 625 of a period's 1,615 iterations, but no single part accounts for more than 148 of them. With the whole phase path ideal, 313 are gone, so the edges of the path cost iterations together (the nand, the inverter, the NOR gates, the RC nodes into minimum inverters, the splits and the VDDD copy fall at staggered instants), and removing one stage leaves the others in place. The other 312 go only with every part ideal, and none of the other single stand-ins removes any of them.

   The rebuild therefore removes idle devices and aligns edges along the whole path. Its budget of half a period's CPU is half the product of 1,615 iterations and 306 devices. A generator cut from 143 to 70 devices at today's iterations gives 76 % of that product, so the period must also drop to about 1,060 iterations, close to the 990 of ideal phases. The first device cuts are the synchroniser flip-flops (the largest part, with data that is static during a run), the timer's trip inverters and fire gate, END's own EN inverter, and one stage of every VDDD copy, fed from the complementary node. The phase path should reach PH1, PH1B, PH2, PH2B and STB in as few stages after the clock edge as the gap allows, and complements should switch together. Stand-ins that drove the split outputs from PWL sources at their measured, slightly staggered instants added 78 accepted points and 177 iterations a period, so the followers above were used instead, and the reference uses aligned complements.

Rebuild for simulation cost
   The rebuilt generator holds 105 MOS devices in place of 141, 18 of them in END's subcircuit. The clear is one NAND3 of RDY and the two timer trip outputs with one inverter, because RDY is low whenever EN is low. The first flip-flop takes clrb as its data, and each latch of a flip-flop is a pass gate, an inverter, a long weak inverter as its keeper and one clear device, so a flip-flop holds 14 devices against 20 and has no node between stacked keeper devices. Phase 1 comes from an AOI21 of ckb, running and an RC copy of PH2, and phase 2 from a NOR3 of ck, RUNB and an RC copy of PH1, so the RC nodes drive the gates directly and the phase NAND, its inverter and both delay inverters are gone. STB and RUND are single VDDD inverters of PH1 and RUNB, and RUN is driven from RUNB. With VDDD up before VDD they therefore stand at VDDD until VDD rises, where the two-inverter copies stood low. END is low then and holds the monitor in reset.

   Candidates were compared by accepted points and Newton iterations a period, which do not depend on the load of the host, on diagnostic copies of the tt map deck of commit 9fa7046 with each candidate in place of ulumap_clockgen, cut at 10 and 30 periods after the start-up or, for candidate 1 and the landed generator, at 20 and 60 (ngspice rusage, 24 December 2026). Three attempts were made at the iterations:

   .. list-table::
      :header-rows: 1

      * - Candidate
        - MOS
        - Accepted points a period
        - Newton iterations a period
      * - Landed generator (20 and 60 periods)
        - 143
        - 385
        - 1,620
      * - 1. Device cuts: one clear gate, phase gates fed by the RC copies, single VDDD copies
        - 109
        - 351
        - 1,399
      * - 2. One stage less: phase gates sized as drivers, each driving its true line through an inverting driver and its complement through a pass gate
        - 103
        - 347
        - 1,400
      * - 3. Candidate 1 with the lean flip-flops (the netlist now)
        - 105
        - 352
        - 1,406
      * - Candidate 1, drivers at half width
        - 109
        - 352
        - 1,408
      * - Candidate 3, drivers at twice the width
        - 105
        - 356
        - 1,430
      * - Candidate 1, split without its pass gate
        - 105
        - 345
        - 1,383
      * - Candidate 1, clock input ideal (ck and ckb from CLK by controlled sources)
        - 105
        - 341
        - 1,354
      * - Candidate 1, flip-flops, timer or END ideal
        - 77, 98, 91
        - 350, 351, 350
        - 1,404, 1,408, 1,390
      * - Candidate 1, splits ideal (controlled sources following on1 and on2)
        - 93
        - 300
        - 1,195
      * - Ideal phase sources in place of the generator
        - 0
        - 308
        - 1,047

   Every candidate cut the iterations by about 13 %, and no change of stage count, driver strength or pass gate moved them further. Only ideal splits did, so the iterations that remain belong to the transistor edges on the phase lines, and the idle parts cost devices only.

   The tt map deck of commit 8601013 and that of the rebuild (commit bd0d074) were then run side by side, six runs at once on one 8-core host with nothing else running, each cut at 20, 60 and 204 periods with the deck's own options (decks written by `signoff sim`, ngspice 45 on one thread, CPU from /usr/bin/time, points and iterations from rusage):

   .. list-table::
      :header-rows: 1

      * - Figure
        - 8601013
        - Rebuild
        - Ratio
      * - MOS in the circuit (clock generator)
        - 304 (141)
        - 268 (105)
        - 0.88
      * - Start-up CPU
        - 65.6 s
        - 50.3 s
        - 0.77
      * - CPU a period (60 and 20 periods)
        - 2.28 s
        - 1.84 s
        - 0.81
      * - Accepted points a period
        - 386
        - 351
        - 0.91
      * - Newton iterations a period
        - 1,623
        - 1,401
        - 0.86
      * - Whole run, 204 periods
        - 545 s
        - 416 s
        - 0.76

   A period takes 0.81 of its former CPU, so the step to half is not reached after three attempts. The cost of an iteration fell by only 6 % for 12 % fewer devices, because the solve and the passive elements cost per iteration as well. The next cut is the phase output stage: with the splits ideal a period needs 1,195 iterations on 93 generator devices, so a stage whose phase edges load the solver less than a split with two drivers is the lever, together with the devices of the other blocks, which now make up 61 % of the circuit.

Non-overlap gap below 3 ns at ff_cold
   clock_gap, the whole circuit on the extracted core for three periods after the start-up, gave 2.95 ns at 50 % and 2.77 ns at 10/90 % of the swing at ff_cold with the landed generator (signoff sim on commit eea4728). Its 26 kOhm and 150 fF delays had been sized with 30 fF on each phase line. The rebuilt generator with the same resistors gave 2.94 and 2.64 ns there, because the RC nodes now drive the gates without an inverter. Resistors of 58 um gave 3.00 ns at ff_cold and 5.57 ns at ss_hot, and 62 um gave 3.18 ns and 5.86 ns. With equal resistors the gap before phase 2 came out about 0.09 ns the shorter, so its resistor is 61 um and the other 59 um, which gives 3.14 to 5.67 ns over the four corners, 4.02 to 4.42 ns at tt (signoff sim of clock_gap on the tree of commit eadaba7). The 10/90 % reading at ff_cold sets the lower end and the 50 % reading at ss_hot the upper, so about 0.14 ns and 0.33 ns are left.
