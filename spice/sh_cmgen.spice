* Common-mode reference ladder
.subckt sh_cmgen vdd vss en vcmi vocm

* Divide vdd by four
XR1 vdd upper vss rhigh w=0.5u l=154u $ 500 kohm, four equal segments make 2 Mohm
XR2 upper vocm vss rhigh w=0.5u l=154u $ 500 kohm
XR3 vocm vcmi vss rhigh w=0.5u l=154u $ 500 kohm
XR4 vcmi foot vss rhigh w=0.5u l=154u $ 500 kohm

* Break the ladder when disabled
XMEN foot en vss vss sg13_lv_nmos w=2u l=0.13u $ a few hundred ohm, 0.1 mV error on vocm

* Decouple the outputs
* 1.2 pF settles within 1 mV in 9.2 us at the slowest corner, where 2 pF took 15.2 us.
XCO vocm vss cap_cmim w=28.3u l=28.3u $ 1.2 pF
XCI vcmi vss cap_cmim w=28.3u l=28.3u $ 1.2 pF

.ends sh_cmgen
