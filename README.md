# invar-spur

invar-spur is a 3 GHz fractional-N clock generator for a BiCMOS system on chip in IHP SG13G2, delivered with the low-noise regulator that feeds its oscillator. A 125 MHz reference sets the output between 2.925 and 3.075 GHz through a 16-to-31 CML divider driven by a third-order MASH modulator. The loop is a type-II charge-pump PLL whose CML detector drives a differential pump with its currents steered to the supply rail when off, so the pump's common-mode loop only replaces the charge of the minimum pulse, and up/down mismatch is the one nonlinearity left to fold modulator noise into tones.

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

Figures are from the schematic unless a row names the drawn pump. Three kinds of run stand behind them: the last whole `.ci/run` that finished, on commit 2bcbf27 in a fresh clone with an empty HOME (`signoff run signoff/invar_spur.toml`, SIGNOFF OPEN); `signoff sim` runs of one bench at one corner made on 2026-12-20 after the whole IP gained its held operating point (benches/operating.py), each in its own out folder; and `signoff run signoff/cpump.toml` for the drawn pump. Each row names its run. Rows that are not met or not built stand in signoff/pending.

| Row | Limit | Figure | Worst corner | Bench and run | Status |
|---|---|---|---|---|---|
| range_low | at most 2925 MHz | 2892 MHz | ff_cold | vco, oscillator on the real bandgap and ldo with its divider and buffer loads; CI 2bcbf27 | met |
| range_high | at least 3075 MHz | 3127 MHz | ss_hot | vco; CI 2bcbf27 | met |
| band_overlap | at least 25 % | 44.1 % (67.5 MHz) | ss_hot | vco; CI 2bcbf27 | met |
| ref_spur | at most -40 dBc | -69.0 dBc | ff_cold | pump, in lock with the common mode settled; CI 2bcbf27 | met |
| ref_spur_mismatch | at most -40 dBc | -70.3 dBc | tt, sample 1 of 8 | pump; CI 2bcbf27 | met |
| ref_spur_stretch | at most -45 dBc | -69.0 dBc | ff_cold | pump; CI 2bcbf27 | met (stretch) |
| supply_rejection | at least 30 dB | 30.2 dB | ss_hot | ldo, oscillator as load; CI 2bcbf27 | met, 0.2 dB to spare |
| output_swing | at least 400 mV | 491 mV | ss_hot | outbuf; CI 2bcbf27 | met |
| logic_bench | 0 failures | 0 of 222 checks | no corner | logic, cocotb around the model; CI 2bcbf27 | met |
| lock_typical | at most 50 ps | -22.557 ps | tt | loop, settling run with the fitted oscillator and divider, ten transistor cycles checked; signoff sim at tt on the final commit's benches (1358 s wall) | met |
| lock_corners | at most 50 ps | -22.6 ps at tt | ss_hot and ff_cold: no operating point for the whole IP | loop; signoff sim at each corner | open |
| model_agreement | at most 20 % | 3.7 %, not printed | tt | loop: the model settles 4.1 ps from the run against the 3 ps check | open |
| bandwidth_min | at least 1.5 MHz | 1.580 MHz at tt | ss_hot: 9 of 138 search outcomes leave no loop; ff_cold: no divider delay | model on the schematic's block figures; tt from the clean-clone `.ci/run` of 66a0979 (bands fitted on the divider's stand-in), ss_hot and ff_cold from signoff sim and that run | open |
| bandwidth_max | at most 2.5 MHz | 1.903 MHz at tt | as above | model; signoff sim | open |
| phase_margin | at least 60 degrees | 65.9 degrees at tt | as above | model; signoff sim | open |
| lock_time | at most 10 us | 9.31 us over 144 of 192 runs at tt | | model with the logic's search; stopped by the bench's former 45-minute time-out | open |
| jitter | at most 1.5 ps | no figure | | model and noise estimate; not finished | open |
| frac_spur | at most -40 dBc | no figure | | spurs (left out of the configuration) | open |
| power | at most 90 mW | no total | tt | power: the loop was still pulling in at the end of its run; 51.96 mW analog and 8.95 mW of logic read from that run | open |
| flow_violations | 0 | 0 | one run | flow, stock OpenROAD flow; `python3 benches/flow.py` and signoff sim | met |
| slack_slow | at least 0 ns | +0.097 ns (hold) | slow library | flow | met |
| slack_fast | at least 0 ns | +0.056 ns (hold) | fast library | flow | met |
| pump_spur (cpump.toml) | at most -40 dBc | -73.42 dBc | ff_cold | pump_alone on the extracted pump; `signoff run signoff/cpump.toml`, SIGNOFF PASS, zero DRC errors, LVS match | met |

The logic fault (the long count compared with 128 Nint instead of 128 N) is caught by the logic bench, and the layout fault (a missing Via2 on a tail drain) by LVS. The drawn pump is 202.5 by 208.8 um (42288 um2).

Other figures of the model bench's tt run: the bands run 2764 to 3268 MHz with 2.37 to 2.88 pF of control port a line and -6.5 to -8.4 MHz/V of common-mode gain; the pump gives 244.5 to 413.1 uA over its codes with a 3.92 fast-lock ratio. The loop bench at tt took 1980 s wall while the machine carried about twelve simulations; the model bench's block figures took 2135 s. The logic flow took 22.5 minutes on two threads.

## Running

On a fresh machine with the kit under `$PDK_ROOT` and the tools named below:

| Command | What it does |
|---|---|
| `python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make loop` | the main job: the closed loop at tt, printing its figures and writing doc/plots/lock.png |
| `PATH=$PWD/build/venv/bin:$PATH make test` | the tests that CI runs |
| `make divider` | the divider bench at the three corners (no row uses it, so `signoff run` leaves it out) |
| `make crossings` | each block's shortest bench at slow process, -40 C and 1.71 V, at fast process, 125 C and 1.71 V, and with passives against transistors, through benches/crossings.toml (outside CI; doc/crossings.rst records its run) |
| `make rtl-cells`, `make rtl-timing` | the logic mapped onto the slow standard cells, with its cell count and its slack before layout |
| `signoff sim signoff/invar_spur.toml noise --corner tt` | the jitter estimate by source (no row uses the bench alone; the model bench calls it at tt) |
| `make layout` | the drawn charge pump (build/layout/cpump.gds) and the schematic that LVS matches it against |
| `make flow` | the logic through the stock OpenROAD flow and its power in a locked run |
| `bash .ci/run` | what CI runs: build, the pump's layout, tests, `signoff run` on every configuration in signoff/, then the open items |

The sign-off command `signoff` is a tool that the project needs and does not contain. `signoff run signoff/invar_spur.toml` runs every bench at the typical, slow-hot and fast-cold corners and holds each figure to the specification's limits (signoff/invar_spur.limits.toml, a byte-equal copy of the locked file). `signoff run signoff/cpump.toml` does the same for the drawn pump alone against its own locked limits (signoff/cpump.limits.toml). Only a last line of SIGNOFF PASS is signed off. What is not met yet stands in signoff/pending, which CI prints.

Other tools: ngspice 45, Icarus Verilog, Verilator, Yosys, and Python 3.11 with the packages in requirements.txt.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, with the reasons for its sizes beside the devices |
| benches/ | ngspice decks and the scripts that run and measure them |
| rtl/ | synthesisable SystemVerilog |
| model/ | the sampled loop model in Python, its pump-code rule, window and noise shaping |
| sizing/ | gm/ID, fT and CML delay tables, generated by sizing/sweep.py |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests; tests/cases holds the inputs that the project writes |
| doc/ | interfaces, logic and registers, loop-gain window, noise estimate, crossings, design review, design failures, datasheet |
