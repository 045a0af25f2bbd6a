.subckt coil p n ct vssa

* winding halves
* 0.5 nH a half with k = 0.6, wound so that the halves aid, gives 1.6 nH between p and n
lp p mp 0.5n
ln mn n 0.5n
kwinding lp ln 0.6
* 1.5 ohm a half sets Q = 10 at 3 GHz
* These are plain resistors with the TC1 of the kit's Rparasitic (aluminium), because signoff
* does not take Rparasitic as a device of the kit.
rp mp ct 1.508 tc1=0.00353
rn mn ct 1.508 tc1=0.00353

* substrate and interwinding capacitance
xcsp p vssa cparasitic c=45f
xcsn n vssa cparasitic c=45f
xcst ct vssa cparasitic c=30f
xcpn p n cparasitic c=12f

.ends coil
