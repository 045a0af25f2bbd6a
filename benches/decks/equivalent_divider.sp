* divider stand-in of kit devices, an rppd rebias and an npn13G2 pair at 1.5 mA, which loads odiv as
* the first mmd_cell does within 0.1 MHz and runs in a third of the time
xdivtop vdda divbias 0 rppd w=1u l=6.15u
xdivbottom divbias 0 0 rppd w=1u l=16.4u
xdivcap divbias 0 cap_cmim w=36.5u l=36.5u
xdivrp odiv_p divbias 0 rppd w=0.5u l=3.6u
xdivrn odiv_n divbias 0 rppd w=0.5u l=3.6u
xdivq1 divcp odiv_p divemitter 0 npn13G2 Nx=2
xdivq2 divcn odiv_n divemitter 0 npn13G2 Nx=2
xdivload1 vdda divcp 0 rppd w=2u l=1.3u
xdivload2 vdda divcn 0 rppd w=2u l=1.3u
xdivtail divemitter 0 0 rppd w=2u l=1.8u
xdivref divref divref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
