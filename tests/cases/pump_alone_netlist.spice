.subckt cpump vdda vssa up_p up_n dn_p dn_n icp0 icp1 icp2 icp3 fl pre iref ctrl_p ctrl_n
r1 vdda vssa 1k
.ends cpump
