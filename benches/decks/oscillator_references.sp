* supply, enable through the driver's 50 ohm, bandgap, bias and regulator
vdda vdda 0 {supply}
venable enable_source 0 {vddl}
renable enable_source en 50
xbandgap vdda 0 en vbg bandgap
xldo vdda 0 en vbg vreg ldo
xbias vdda 0 vbg iref bufref divref c2cref rxref pfdref cpref bias
* reference inputs of the blocks that are not in this bench
xc2cref c2cref c2cref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrxref rxref rxref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpfdref pfdref pfdref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcpref cpref cpref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
