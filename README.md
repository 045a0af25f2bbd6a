# invar-spur

invar-spur is a 3 GHz fractional-N clock generator for a BiCMOS system on chip in IHP SG13G2, delivered with the low-noise regulator that feeds its oscillator. A 125 MHz reference sets the output between 2.925 and 3.075 GHz through a 16-to-31 CML divider driven by a third-order MASH modulator. The loop is a type-II charge-pump PLL whose CML detector drives a differential pump with its currents steered to the supply rail when off, so the pump's currents never stop and switch fast. In this fractional-N loop two more things are needed, and the IP has both. The detector resets only after its later output and the pump's steering have settled, and each side of the pump has its own tail gate, so the pump's charge a cycle is straight against the detector's timing error through the lock point. A quarter-scale replica of each steering pair returns half of each pulse's current into each line, so the lines' common-mode charge does not follow the error. The fractional spur is still open (signoff/pending), because its bench runs outside CI.

```
 refclk ──> refrx ──> pfd ──up/dn──> cpump ──> lpf ──ctrl_p/n──> vco ──> outbuf ──> out_p/n (100 ohm)
   │                   ^                                          ^ │
   │                   └──── div ──── mmd <───────────────────────┼─┘
   │                           │       ^ p[3:0]                   │ band[1:0]
   │                       cml2cmos    │                          │
   │                           v       │                          │
   └──────────────────> logic: mash111 (modulator)
 vdda 1.8 V ──> bandgap ──> bias, ldo ──vreg 1.4 V──> vco
```

## Results

Figures are from the schematic unless a row names the drawn pump. Most come from the last whole `.ci/run` that finished, on commit 034de85 in a fresh clone with an empty HOME: `signoff run signoff/invar_spur.toml` ended SIGNOFF OPEN with 19 of 21 spec items passed and all three faults caught, and `signoff run signoff/cpump.toml` ended SIGNOFF PASS. That run took 93 minutes on 8 cores with a store of deck results shared between benches, which the tree no longer has. Bench times in parentheses are from the run on 3f7a023. Since then every bench simulates what it measures, and the lock rows hold the magnitude of the model's settled offset from the settling run. On this tree, `signoff sim` at tt on 2026-12-21 gave the same figures as 034de85 for the model bench (bandwidth 1.5802 to 1.9032 MHz, margin 65.907 degrees, lock_us 9.408 us, jitter 0.9197 ps; 1799 s wall and 2804 s CPU before the lock-time and noise runs went side by side), the pump bench (ref_spur -72.90 dBc, and -70.31 and -74.08 dBc on two mismatch samples) and the noise estimate alone. The newest rows name the clean-clone `.ci/run` of 1372ec1 on 2026-12-22 (CI 1372ec1 below), whose bench runs gave the same figures as 034de85 but for the pump's, which moved by at most 0.2 dB with its larger time step; that run is past the two hours that CI allows (Sign-off time, and signoff/pending, ci_time). The other figures come from `signoff sim` runs of one bench at one corner, each in its own out folder, on 2026-12-21. Each row names its run. Rows that are not met or not built stand in signoff/pending.

| Row | Limit | Figure | Worst corner | Bench and run | Status |
|---|---|---|---|---|---|
| range_low | at most 2925 MHz | 2892 MHz | ff_cold | vco, oscillator on the real bandgap and ldo with its divider and buffer loads; CI 034de85 and CI 1372ec1 (tt 2766, ss_hot 2647, ff_cold 2892 MHz) | met |
| range_high | at least 3075 MHz | 3127 MHz | ss_hot | vco; CI | met |
| band_overlap | at least 25 % | 44.1 % (67.5 MHz) | ss_hot | vco; CI | met |
| ref_spur | at most -40 dBc | -68.74 dBc | ff_cold | pump, in lock with the common mode settled: tt -72.92, ss_hot -74.13, ff_cold -68.74 dBc; CI 1372ec1 (-68.92 dBc at ff_cold in CI 034de85, at a 5 ps step) | met |
| ref_spur_mismatch | at most -40 dBc | -70.49 dBc | tt, sample 1 of 8 | pump: samples -70.49 to -75.99 dBc; CI 1372ec1 | met |
| ref_spur_stretch | at most -45 dBc | -68.74 dBc | ff_cold | pump; CI 1372ec1 | met (stretch) |
| supply_rejection | at least 30 dB | 30.2 dB | ss_hot | ldo, oscillator as load; CI | met, 0.2 dB to spare |
| output_swing | at least 400 mV | 491 mV | ss_hot | outbuf; CI | met |
| logic_bench | 0 failures | 0 of 401 checks | no corner | logic, cocotb around the model, with the end bands' cases; CI | met |
| lock_typical | at most 50 ps | 4.156 ps | tt | loop: magnitude of the model's mean error less the settling run's over the last 64 cycles, ten transistor cycles checked (0 count and 0 sign errors, 10 cycles sign-checked); CI 1372ec1 | met |
| lock_corners | at most 50 ps | 4.156, 8.958 and 1.493 ps | ss_hot (41.0 ps to spare) | loop, CI 1372ec1: 0 count and 0 sign errors at every corner, 10, 11 and 11 cycles sign-checked | met |
| model_agreement | at most 20 % | 3.8, 6.5 and 12.6 %, not printed | | loop, CI: the model settles +4.1, -8.9 and -1.5 ps from the settling run with lags of 0, 1 and 2 cycles, against 3 ps and zero lag | open |
| bandwidth_min | at least 1.5 MHz | 1.580 MHz | tt | model on the schematic's block figures: tt 1.580, ss_hot 1.5997, ff_cold 1.654 MHz; CI (1902, 1788 and 1781 s) | met, 0.080 MHz to spare |
| bandwidth_max | at most 2.5 MHz | 1.916 MHz | ff_cold | model: tt 1.903, ss_hot 1.915, ff_cold 1.916 MHz; CI | met |
| phase_margin | at least 60 degrees | 64.51 degrees | ss_hot | model: tt 65.91, ss_hot 64.51, ff_cold 66.66 degrees; CI | met, 4.5 degrees to spare |
| lock_time | at most 10 us | 9.408 us | tt | model with the logic's search over 192 runs a corner: tt 9.408, ss_hot 9.392, ff_cold 8.952 us; CI | met, 0.59 us to spare |
| jitter | at most 1.5 ps | 0.920 ps | tt | model bench with the noise estimate from simulated sensitivities and device noise; CI | met (estimate) |
| frac_spur | at most -40 dBc | -22.48 dBc | tt | spurs, sampled model over the 64 channels with the common-mode gain at each control; signoff sim of benches/spurs.toml at tt (1198 s), outside CI; three attempts on patched copies, the best -57.92 dBc (model, a pump that returns its common-mode charge), not in the tree | open |
| power | at most 90 mW | 61.09 mW | tt | power, whole transistor IP in lock for 48 ns (37.5 ps from the locked phase) plus the routed logic from OpenSTA; signoff sim at tt of the model-and-power changes (analog part; the logic part from the flow build of the CI of 1372ec1) | met, 28.9 mW to spare |
| flow_violations | 0 | 0 | one run | flow, stock OpenROAD flow; CI (1309 s) | met |
| slack_slow | at least 0 ns | +0.136 ns (hold) | slow library | flow | met |
| slack_fast | at least 0 ns | +0.0557 ns (hold) | fast library | flow | met |
| pump_spur (cpump.toml) | at most -40 dBc | -73.32 dBc | ff_cold | pump_alone on the extracted pump: tt -76.40, ss_hot -80.45, ff_cold -73.32 dBc; `signoff run signoff/cpump.toml` in CI 1372ec1, SIGNOFF PASS, zero DRC errors, LVS match | met |

The faults: the logic fault (the long count compared with 128 Nint instead of 128 N) is caught by the logic bench, the first circuit fault (the output buffer's tail degeneration drawn 6 um wide instead of 60 um; 207.4 mV of swing at tt, signoff sim on a patched copy) by output_swing, the second (R1 drawn at its half-circuit value; 0.912 MHz of least bandwidth at tt, model bench on a patched copy) by bandwidth_min, and the layout fault (a missing Via2 on a tail drain) by LVS. The drawn pump is 202.5 by 208.8 um (42288 um2). On the extracted pump the pump bench gives -73.32 dBc at tt (signoff sim), against -72.90 dBc on the schematic.

The power by block at tt (power bench): oscillator core and followers 12.20 mW, divider 7.20, output buffer into 100 ohm 23.74, detector, receiver and pump 6.60, bandgap, bias and regulator 1.96, cml2cmos 0.23, logic 9.11. The jitter by source at tt (estimates): modulator 0.860 ps, lines' common mode 0.233, oscillator 0.144, filter 0.138, pump 0.088, regulator 0.043, receiver 0.017; the oscillator's free-running L(1 MHz) is -116.9 dBc/Hz. The logic flow took 23 minutes with the machine shared.

## Running

On a fresh machine with the kit under `$PDK_ROOT` and the tools named below:

| Command | What it does |
|---|---|
| `python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make loop` | the main job: the closed loop at tt, printing its figures and writing doc/plots/lock.png |
| `PATH=$PWD/build/venv/bin:$PATH make test` | the tests that CI runs |
| `make divider` | the divider bench at the three corners (no row uses it, so `signoff run` leaves it out) |
| `make crossings` | each block's shortest bench at slow process, -40 C and 1.71 V, at fast process, 125 C and 1.71 V, and with passives against transistors, through benches/crossings.toml (outside CI; doc/crossings.rst records its run) |
| `make drift` | the oscillator fitted at -40, 27 and 125 C at typical process, then every channel calibrated cold on the logic's search and ramped to 125 C and back (benches/drift.toml, outside CI; doc/drift.rst records its run) |
| `make rtl-cells`, `make rtl-timing` | the logic mapped onto the slow standard cells, with its cell count and its slack before layout |
| `signoff sim signoff/invar_spur.toml noise --corner tt` | the jitter estimate by source (no row uses the bench alone; the model bench calls it at tt) |
| `make spurs` | the fractional spur over the 64 channels at the three corners and the pump's eight mismatch samples (benches/spurs.toml, outside CI because its eleven runs take about twenty minutes each) |
| `make layout` | the drawn charge pump (build/layout/cpump.gds) and the schematic that LVS matches it against |
| `make flow` | the logic through the stock OpenROAD flow and its power in a locked run |
| `bash .ci/run` | what CI runs: build, the pump's layout, tests, `signoff run` on every configuration in signoff/ side by side with up to four times as many benches as cores, each log printed whole, then each bench run's wall and CPU time and the open items |

The sign-off command `signoff` is a tool that the project needs and does not contain. `signoff run signoff/invar_spur.toml` runs every bench at the typical, slow-hot and fast-cold corners and holds each figure to the specification's limits (signoff/invar_spur.limits.toml, a byte-equal copy of the locked file). `signoff run signoff/cpump.toml` does the same for the drawn pump alone against its own locked limits (signoff/cpump.limits.toml). Only a last line of SIGNOFF PASS is signed off. What is not met yet stands in signoff/pending, which CI prints.

Benches share no results and keep no cache: each bench simulates what it measures in its own run folder. Each sizes its worker pool to a share of the cores (`spice.workers`), and every ngspice run takes one of the machine's slots, one a core, held as lock files under /tmp/invar_spur_slots, so that the benches that signoff runs side by side never run more simulations than there are cores. Each bench writes its wall and CPU time into its run folder (benches/bench_time.py), and `.ci/run` prints them with their totals.

### Sign-off time

The clean-clone `.ci/run` of 1372ec1 on 2026-12-22, on 8 cores with an empty HOME, built and tested in 189 s and started every bench run at once. The specification's bench runs, as each wrote its time (benches/bench_time.py; each ngspice run's own time is in run_times.txt beside its deck):

| Bench | tt CPU s | ss_hot CPU s | ff_cold CPU s | Longest wall s |
|---|---|---|---|---|
| vco | 1306 | 1548 | 1764 | 5347 |
| model | 2974 | 2458 | 2729 | 5927 |
| pump | 914 | 992 | 1157 | 4406 |
| pump, 8 mismatch samples at tt | 596 to 650 each, 4939 in all | | | 3422 |
| loop | 2905 | 3456 | 4257 | 5671 |
| power | 2736 | | | 5007 |
| flow (once) | 4500 | | | 3451 |
| ldo, outbuf, logic | 28, 178, 118 | 37, 202 | 34, 269 | 687 |
| pump_alone (cpump.toml) | 414 | 906 | 799 | 1384 |

Against the last CI's times these are lower for the pump (1887 to 2375 s a corner before), its samples (1151 to 1462 s each) and the drawn pump (1679 to 1925 s), and about the same elsewhere. The model bench at tt waited for slots among some 35 bench runs, so its noise estimate started only after about 84 minutes and ran on an otherwise idle machine; the faults, which signoff runs after the specification, then rerun the model bench at all three corners. The specification's bench runs ended 5930 s into the sign-off, with the figures in the table above. The faults then took 1512 s, and all three were caught. The whole run took 127 minutes 53 seconds, past the 120 minutes that CI allows. The bench runs used 48,092 s of CPU for signoff/invar_spur.toml, faults included, and 2,120 s for signoff/cpump.toml. The 60-minute bound is not met (signoff/pending, ci_time).

Other tools: ngspice 45, Icarus Verilog, Verilator, Yosys, and Python 3.11 with the packages in requirements.txt.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, with the reasons for its sizes beside the devices |
| benches/ | the scripts that run and measure the benches; benches/decks holds the fixed decks as plain ngspice decks, each run in its own folder under the corner's beside its parameters and nodeset files, so that a folder can be run again by hand with `ngspice -b NAME.sp` (with SPICE_USERINIT_DIR set as signoff sets it) |
| rtl/ | synthesisable SystemVerilog |
| model/ | the sampled loop model in Python, its pump-code rule, window and noise shaping |
| sizing/ | gm/ID, fT and CML delay tables, generated by sizing/sweep.py |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests; tests/cases holds the inputs that the project writes |
| doc/ | interfaces, logic and registers, loop-gain window, noise estimate, crossings, drift, design review, design failures, datasheet |
