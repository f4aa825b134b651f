Model
=====

The behavioural model (ulumap/model.py) iterates the map once per clock as

.. code-block:: none

   x[n+1] = k_f x[n] + k_g G(x[n]) - a VDD h[n] + c + q(x[n]) / C_f + e[n]
   h[n]   = G(x[n]) > V1

where x is the state on node f, G the follower's DC transfer from f to VG, and h the bit that drives plate b of C2 in the next phase 1. The slope of a branch is k_f + k_g G'(x), so a gain error of the follower reaches b through k_g alone. The model is fitted exactly as the map bench fits the transistors, on the sampled VG = G(x) and h, with the two-branch least squares of ulumap/mapfit.py.

Parameters
----------

Every parameter comes from a block simulation at the same corner, which the model bench (`python3 -m ulumap.modelbench`, bench model in signoff/ulumap.toml) runs through the sign-off's header and netlists. The core is always the extracted ulumap_core, which is flat, so the switch network and the follower are never run on their own. The bias, the comparator and the comparator's input load are the schematic cells.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - k_f, k_g, a, c
     - benches/model_network.sp: ten clocked steps of the extracted core from ideal phase sources with the sign-off's 45 % duty and a 4.5 ns gap, plate b from a source through 4.7 kOhm, the follower loop closed at the core's ports and VG loaded with the comparator and 100 fF. In each step node f is driven to a state for 120 ns of a long phase 1 and then left floating, and the state on f is read at the end of that phase 1 and at the end of the next nominal phase 1. Eight steps cover both branches, and two add 60 mV in series between VG and FB, which moves g and the shield of f without moving f and so separates k_g from k_f. The weights come from a least-squares fit of the ten steps after q(x) / C_f is taken out.
   * - G(x)
     - benches/model_blocks.sp: DC sweep of VF through the core with phase 1 held, 5 mV steps from 0.1 VDD to 0.9 VDD. It holds the 1.05 gain of the divider and the follower's offset.
   * - C_f, q(x)
     - the same deck: capacitance on f at 13 states from 0.2 VDD to 0.8 VDD, from the current of a 1 MHz source, with the loop closed as in follower_cin. Its integral is the charge on f, C_f is the slope of that charge's straight line and q(x) the departure from the line.
   * - V1
     - the same deck: DC sweep of a comparator with its latch transparent, the input at which H crosses VDD/2.
   * - e[n]
     - the same deck: .noise of the core with phase 1 held (at node c) and with phase 2 held (at node f, set through 1 GOhm), integrated from 100 kHz to 100 GHz at VDD/2, added as k_g times the first and the second in quadrature. ngspice has no periodic noise analysis, so e[n] is an estimate, and it is drawn from a seeded normal source.

Gate injection and clock feedthrough enter once, through the clocked network steps. Every coupling from a network node to VG enters the same way, because the follower drives g and the shield of f in those steps as in the chip, so the 13.2 fF from f to its shield acts as 13.2 (1 - G') fF and never as a capacitance to ground. The bench prints C_f beside the least and greatest capacitance on f of its own sweep, which is the measurement of the follower_cin bench.

Comparison with the transistors
-------------------------------

At each corner the bench runs the map bench's deck for 64 periods after 2.4 us (60 fitted iterations) from the same preset, takes the first fitted state of that run as the model's first state, and fits 200 model iterations. model.b_error is the larger of the two differences of branch slopes, so a branch choice across 1.5 can neither make nor hide an error. The entropy figures come from 1,000,000 model bits from the same state: model.h8_minus_h7 is the conditional block entropy H(8) - H(7), and model.min_entropy the lower of the most-common-value and Markov estimates of NIST SP 800-90B, sections 6.3.1 and 6.3.3. The Markov estimate binds, because the map alternates its bits more often than it repeats them (0.40 bits per bit for 1,000,000 bits of the ideal map, from 0.37 VDD, seed 1).

In the clean-clone CI run of commit 5c3c91d the larger branch difference is 0.0143 at ss_cold, against 0.02, and H(8) - H(7) is 0.560 to 0.567 bits per bit against the stretch row's 0.53. The noise estimate is 628 to 742 uV, most of it the noise at node c in phase 1 (731 uV at tt), which holds the follower's output noise. That is well above the 190 to 220 uV of the plan's first estimate, which counted kT/C on C4 and little of the follower. The README (Model) gives each corner from the later clean-clone CI run of commit d491445, whose block runs gave the same parameters and whose larger branch difference is 0.0181 at ss_cold, because the 60-iteration transistor runs' orbits moved with the clock generator's END detector.

Planted fault
-------------

tests/faults/phase2_overlap.patch drives the phase 2 split of the clock generator from the clock inverter's output ckb instead of the non-overlap gate's output on2, a wrong net that a designer could pick. Phase 2 then rises on the falling CLK edge without waiting for phase 1 to end, and it also follows the clock during the preset. The model's block runs use ideal phases and never see the clock generator, so only the transistor run moves. With the patch on the rebuilt generator the model bench at tt gave model.b_error 0.0402, with transistor branch slopes of 1.5068 and 1.4148 against 1.4741 and 1.4702 without it (`signoff sim` of the model bench at tt on copies of commit eadaba7 with and without the patch), and the sign-off's [[fault]] entry reruns model_b at the four corners with the patch. The same slip on the landed generator, which drove the split from the net phase2 ahead of the NOR gate, started phase 2 0.18 to 0.35 ns before phase 1 fell, and in 60-iteration map runs (`signoff sim` on a copy of commit 34fa689, extracted core) the branch slopes moved as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Branch slopes, nominal
     - Branch slopes, with the fault
     - a, nominal and with the fault
   * - tt
     - 1.4764, 1.4662
     - 1.4877, 1.4141
     - 0.439, 0.385
   * - ss_cold
     - 1.4751, 1.4782
     - 1.5118, 1.4302
     - 0.443, 0.401
   * - ss_hot
     - 1.4741, 1.4741
     - 1.4887, 1.4438
     - 0.442, 0.403
   * - ff_cold
     - 1.4709, 1.4625
     - 1.4785, 1.3807
     - 0.433, 0.360

Every faulty run completed with both branches fitted, the states in range and no run of three equal bits. Slips of the non-overlap delay itself were tried first and moved the slopes by 0.01 at most (Design notes, Timing slips that leave the slope alone).
