# Ulumap

Ulumap is a chaotic entropy source for the secure element of a key-storage chip, built in IHP SG13G2 on sg13_hv devices. A switched-capacitor network iterates the piecewise-linear map

    x[n+1] = b x[n] - a VDD h[n],   b = 1.5, a = 0.5

once per clock at 5 MHz, and an inverter comparator with its threshold V1 near VDD/2 gives the raw bit h[n]. The capacitors are cap_cmim units of 133 fF (C1 = C2 = C3 = 3 C4 = 400 fF). The usual circuit of this kind loses slope near the ends of the state range, because its voltage follower loses gain there, and the raw bits then show long runs. Ulumap buffers the state with a rail-to-rail class-AB follower whose closed-loop gain holds over the whole range, and sets that gain to 1.05 with a divider of matched rhigh units to make up the slope that the network parasitics take.

The circuit is first described in "A Truly Random Source Circuit Based on Chaotic Dynamical System" (Chinese Journal of Semiconductors, 2004), section 3. Ulumap drives the bit onto the bottom plate of C2 instead of the top plate of C3, so that every settled node of the network stays between 0.17 and 0.83 VDD.

## Block diagram

```
 EN ─────┬───────────────────────┐
         v                       v
   ulumap_bias ──IBC,RDY──> ulumap_clockgen <── CLK
     │ IBN, IBP               │ PH1, PH2 and complements, RUN, RUNB     STB, RUND (VDDD)
     v                        v
   ulumap_core: ulumap_follower + ulumap_switchcap (C1..C4, gates)  ──> VG
     ^ HB                                       │ G
     │                                          v
     └────────────── H ─────────────── ulumap_comparator ──> HD (VDDD)
```

| Cell | Function |
|---|---|
| ulumap_bias | beta multiplier with a start-up kick and a second branch that flattens temperature, 10 uA IBN and IBP, 1 uA IBC, RDY |
| ulumap_clockgen | input buffer, RUN synchroniser on the falling CLK edge, clock-loss timer, non-overlapping phases, VDDD copies STB and RUND |
| ulumap_comparator | long-channel threshold inverter, latch transparent in phase 2 and reset in the preset, slow plate b driver, HD on VDDD |
| ulumap_follower | complementary input pairs, folded cascode with degenerated loads, Monticelli class-AB output, cascoded Miller compensation, preset clamp, 1:20 gain divider |
| ulumap_switchcap | C1 to C4 as ten 133 fF units, transmission gates of both phases, preset of node f, guard of f driven from g |
| ulumap_core | follower and switch network, the block that will be drawn |

The top level, cells/ulumap.sp, joins the blocks and is included by the testbenches. It brings node f out as VF for the benches.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | core supply of HD, STB and RUND |
| VSS | ground | | |
| EN | input | VDD CMOS | enable. Low turns the bias off and presets the state |
| CLK | input | VDD CMOS | map clock, 5 MHz, 45 to 55 % duty |
| H | output | VDD CMOS | raw bit h[n], latched at the end of phase 2 |
| VG | output | analog | map state, at most 100 fF of external load |
| HD | output | VDDD CMOS | the latched bit for the health monitor |
| STB | output | VDDD CMOS | rises when phase 1 ends. It does not toggle while RUN is low |
| RUND | output | VDDD CMOS | RUN in the core domain, low during the preset |

CLK high gives phase 1, in which the follower charges C1, C2 and the plates of C3 to the state and the latched bit drives plate b of C2. CLK low gives phase 2, in which the charge is redistributed onto C4 and the follower tracks the new state while the latch is transparent. The phases do not overlap by 3 to 6 ns. While RUN is low, phase 1 is held, the follower output is clamped to VSS, the latch is reset and node f is pulled to VDD, so the first phase 2 after the preset puts the state at VDD/2. RUN rises on a falling CLK edge once EN and RDY are high, and falls when EN falls or when CLK stops at one level for about 2 us. The health monitor that will take HD, STB and RUND and give ALARM and READY is not built yet, and the first bits after every preset are predictable, so no bit is for use until that monitor has passed its start-up test.

## Results

Every figure below is a schematic figure: the blocks are simulated from their SPICE netlists with estimated wire loads, and no layout is drawn yet. Short-bench figures come from `signoff sim signoff/ulumap.toml BENCH` on commit 478bd5b at all four corners. Map figures come from the map runs of the `.ci/run` of commit 478bd5b, all 17 runs at 5 MHz and the first 10 MHz runs, read from their run folders before that CI run had finished. The worst value over the corners and samples is given, with where it occurs.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| map_b_typ (fitted slope, tt) | 1.40 to 1.60 | 1.494 (branches 1.494 and 1.504, a = 0.469) | tt |
| map_residual_typ | at most 10 mV | 2.10 mV | tt |
| map_b (every corner, four mismatch samples) | 1.40 to 1.60 | 1.486 to 1.498 | ff_cold sample 1, ss_cold sample 3 |
| map_residual | at most 10 mV | 3.97 mV | ss_cold sample 3 |
| map_vg_low | at least 0.5 V | 0.714 V | ss_cold sample 3 |
| map_vg_high (VDD less the highest state) | at least 0.5 V | 0.874 V | ss_hot sample 4 |
| supply_current | at most 470 uA | 353 uA | tt |
| vc_excursion (review budget) | at most 300 mV | 0 mV (node c stays 143 mV or more inside the rails) | every run |
| follower_gain (closed-loop gain, 0.5 V to VDD - 0.5 V) | at least 0.995 | 1.050 | every corner at 3.0 V, -40 and 125 C |
| follower_pm (phase margin, phase 1 load) | at least 55 deg | 59.8 deg | ff_cold |
| follower_settle (1.2 V step to 1 mV) | at most 80 ns | 35.6 ns | ss_hot |
| follower_offset (sigma of 30 samples) | at most 3 mV | 2.31 mV | tt |
| bias_startup | at most 5 us | 0.48 us | ss_cold |
| model_b | at most 0.02 | not built | |
| health_bench, health_reset, health_route, health_setup, health_hold | | not built | |
| follower_cin_variation (review budget) | at most 5 fF | 20.6 fF, missed | ff_cold |
| hd_setup, hd_hold (review budget) | at least 3 ns | 192.5 ns, 3.37 ns | ss_hot, ff_cold |
| clock_stop_restart (review budget) | at most 2 | 2 | ss_hot, from `signoff sim` on commit a58650e, before the EN buffers; the CI run of commit 478bd5b holds the four corners |

The closed-loop gain is 1.05 by design, set by the divider that makes up the slope lost to the network parasitics. The stretch rows on 10 MHz are printed by every sign-off run, and the entropy row waits for the model.

## Required tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 | every bench, one thread a run |
| IHP SG13G2 PDK under $PDK_ROOT | device models, OSDI modules |
| Python 3 with numpy, matplotlib and pytest | map fit and other post steps, plots, tests (installed from requirements.txt) |

## Use

From a fresh clone, `make` runs the whole circuit at the typical corner, prints its figures and plots the return map into doc/figures/return_map.png. `make check` runs the tests: pytest on the measurement code, then `signoff run` on each configuration in signoff/. This is the test command that CI runs (`.ci/run` installs what it needs and then calls `make check`).

Figures that are not met yet, and every part of the specification that is not built yet, are listed in signoff/pending, which every sign-off run prints.

## Run times

One map run at tt (the preset and 203 clock periods at 5 MHz, about 45 us of simulated time) took t = 13.3 minutes on one thread in the CI run of commit 478bd5b, where eight runs share the eight cores. A whole sign-off run holds 34 map runs (four mismatch samples at each corner and the typical run, at 5 and at 10 MHz), four clock-stop runs of the same length and about 60 short runs. The last whole `.ci/run` that finished here was that of commit f0f93b9, before the truncation-error option and with the clock-stop runs failing at once, and it took 51 minutes on 8 cores. With those runs now a quarter longer and the four clock-stop runs added, a whole run of commit 478bd5b is estimated at 70 to 80 minutes. That is above the 30-minute aim of CI and within its 120-minute limit, and the sample count of the map rows is the first thing to revisit for it.

Each bench's time limit in signoff/ulumap.toml is about twice its longest measured run, with one minute as the floor.

![Return map at tt](doc/figures/return_map.png)

The return map above holds the 200 sampled iterations of the tt map run of that CI run (schematic).

## Documents

- doc/design_review.rst: the findings of the plan's review and the runs that cover them.
- doc/design_notes.rst: design failures met, with cause and fix.
