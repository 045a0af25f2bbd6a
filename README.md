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

Every figure below is from the schematic (no block is drawn yet) and from the CI run of `signoff run signoff/invar_spur.toml` on 2026-12-20, whose worst corner is named. Rows that are not met or not built stand in signoff/pending.

| Row | Limit | Figure | Worst corner | Bench | Status |
|---|---|---|---|---|---|
| range_low | at most 2925 MHz | 2877 MHz | ff_cold | vco, oscillator with its divider and buffer loads | met |
| range_high | at least 3075 MHz | 3121 MHz | ss_hot | vco | met |
| band_overlap | at least 25 % | 45.2 % | ss_hot | vco | met |
| ref_spur | at most -40 dBc | -65.9 dBc | ff_cold | pump, with the oscillator's measured differential and common-mode gains | met |
| ref_spur_mismatch | at most -40 dBc | -53.2 dBc | tt, sample 4 of 8 | pump | met |
| ref_spur_stretch | at most -45 dBc | -65.9 dBc | ff_cold | pump | met (stretch) |
| supply_rejection | at least 30 dB | 31.9 dB | ss_hot | ldo, oscillator as load | met |
| output_swing | at least 400 mV | 482 mV | ss_hot | outbuf, oscillator into the buffer and 100 ohm | met |
| lock_typical | at most 50 ps | -9.4 ps | tt | loop, settling run | met |
| lock_corners | at most 50 ps | -9.4 ps at tt, no figure at ss_hot and ff_cold | ss_hot | loop | open |
| model_agreement | at most 20 % | 26.6 % | tt | loop, model against the settling run | open |
| bandwidth_min, bandwidth_max, phase_margin, lock_time, jitter | | not built | | model | open |
| frac_spur | | not built | | spurs | open |
| power | | not built | | power | open |
| logic_bench, flow_violations, slack_slow, slack_fast | | not built | | logic, flow | open |

The lock figure is the mean PFD timing error over the last 64 reference cycles of the loop bench's settling run: 3.3 us after a 300 ps reference step on a fractional channel (24 + 1677722 / 2^24, 3012.5 MHz), with the modulator's RTL in the loop through d_cosim, the oscillator and divider behavioural and fitted to their own runs at the corner. cml2cmos, the regulator, the coil and the output buffer are left out of that run as well (the stand-in makes the logic clock, and only the oscillator loads the regulator), and the bandgap, bias, reference receiver, detector, pump and filter are on transistors. The whole IP on transistors runs at about 7 s a simulated nanosecond, so a 3.3 us run would take about 400 minutes, and the specification's two-run form stands in. Its second run, ten reference cycles of the whole IP on transistors started in lock, gave the commanded ratio in every cycle and no correction of the wrong sign (transistor_count_errors = 0, transistor_sign_errors = 0). The loop bench took 1447 s at tt in the CI run (settling run 1192 s, ten transistor cycles 606 s, run side by side), and the whole sign-off 40 minutes on 8 cores. doc/plots/lock.png is the settling run of a `signoff sim` of the same circuits at tt (made by doc/plots/lock.py), and doc/plots/tuning.png the vco bench at tt (made by benches/vco_plot.py).

Other figures of the same run at tt: the oscillator's bands span 172 to 229 MHz with 108 to 143 MHz/V and 13 to 16 % of Kvco spread within a band, and the pump gives 404 uA with a 171 ps minimum pulse.

## Running

On a fresh machine with the kit under `$PDK_ROOT` and the tools named below:

| Command | What it does |
|---|---|
| `python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make loop` | the main job: the closed loop at tt, printing its figures and writing doc/plots/lock.png (about 25 minutes) |
| `PATH=$PWD/build/venv/bin:$PATH make test` | the tests that CI runs |
| `make divider` | the divider bench at the three corners (no row uses it, so `signoff run` leaves it out) |
| `make crossings` | each block's shortest bench at slow process, -40 C and 1.71 V, at fast process, 125 C and 1.71 V, and with passives against transistors, through benches/crossings.toml (outside CI; doc/crossings.rst records its run) |
| `make rtl-cells`, `make rtl-timing` | the logic mapped onto the slow standard cells, with its cell count and its slack before layout |
| `signoff sim signoff/invar_spur.toml noise --corner tt` | the jitter estimate by source (no row uses the bench alone; the model bench calls it at tt) |
| `bash .ci/run` | what CI runs: build, tests, `signoff run` on every configuration in signoff/, then the open items |

The sign-off command `signoff` is a tool that the project needs and does not contain. `signoff run signoff/invar_spur.toml` runs every bench at the typical, slow-hot and fast-cold corners and holds each figure to the specification's limits (signoff/invar_spur.limits.toml, a byte-equal copy of the locked file). Only a last line of SIGNOFF PASS is signed off. What is not met yet stands in signoff/pending, which CI prints.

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
