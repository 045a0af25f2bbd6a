.subckt outbuf vdda vssa in_p in_n iref out_p out_n

* input rebias
* the inputs sit near 1.3 V, so the tail keeps 0.35 V at -40 C
* 300 uA in the divider holds the base-current drop near 70 mV at ss_hot, where beta falls to 260
xrtop vdda inbias vssa rppd w=1u l=6.15u
xrbottom inbias vssa vssa rppd w=1u l=16.4u
xcbias inbias vssa cap_cmim w=36.5u l=36.5u
* 2 kohm against the 250 fF coupling of the oscillator keeps the corner near 320 MHz
xrinp in_p inbias vssa rppd w=0.5u l=3.6u
xrinn in_n inbias vssa rppd w=0.5u l=3.6u

* reference diode and base filter
* the reference base sits behind the filter, so its base-current drop cancels in the mirror
xqref iref tailbase rdeg vssa npn13G2 Nx=1
xrref rdeg vssa vssa rppd w=2u l=3.6u
xrfilt iref tailbase vssa rppd w=0.5u l=3.7u
xcfilt tailbase vssa cap_cmim w=30u l=30u

* switching pair
* 6 mA a side on 20 unit emitters stays below the fT peak with room at ss_hot
xq1 out_n in_p emitter vssa npn13G2 Nx=10 m=2
xq2 out_p in_n emitter vssa npn13G2 Nx=10 m=2

* tail
* 150 unit emitters give 12.5 mA at tt and 10.5 mA at ss_hot, where 10 mA left the swing at 403 mV
* 3.3 ohm matches the 50 mV of the reference
xqtail emitter tailbase tdeg vssa npn13G2 Nx=10 m=15
xrtail tdeg vssa vssa rppd w=60u l=0.51u
xwemitter emitter vssa cparasitic c=20f

* back termination
* 50 ohm a side matches the 100 ohm differential line
xrlp vdda out_p vssa rppd w=10u l=1.67u
xrln vdda out_n vssa rppd w=10u l=1.67u

* wire loads
xwinp in_p vssa cparasitic c=20f
xwinn in_n vssa cparasitic c=20f
xwoutp out_p vssa cparasitic c=40f
xwoutn out_n vssa cparasitic c=40f

.ends outbuf
