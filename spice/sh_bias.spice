* Wide-swing cascode bias distribution
.subckt sh_bias vdd vss en iref vbp vbpc vbnc vbn vbb vfold
* enable inverter
XMEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum logic
XMEN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
* reference diode and its mirrors, each a self-cascode stack
* The upper device holds the lower one's drain well above 4 UT in every branch, so the
* ratios hold over the spread of the branch voltages at both clock rates. With 1 um by
* 2 um lower fingers the lower drain sat at 71 mV at ff_hot and 200 kS/s, where the diode's
* upper device has only its own gate voltage across it, and the vbp branch carried 14% more
* than the diode.
XMR rtop iref vss vss sg13_lv_nmos w=2u l=16u ng=2 $ 1 Iref, two 1 um by 16 um fingers, 0.17 V on the drain at ff_hot and 200 kS/s
XMRC iref iref rtop vss sg13_lv_nmos w=80u l=2u ng=8 $ 320 times the lower W/L, 10 um fingers since no ratio rests on them
XMR1 r1 iref vss vss sg13_lv_nmos w=2u l=16u ng=2 $ 1 Iref into the vbp stack
XMR1C vbp iref r1 vss sg13_lv_nmos w=80u l=2u ng=8 $ as XMRC
XMR2 r2 iref vss vss sg13_lv_nmos w=1u l=16u $ 0.5 Iref into the vbpc diode, one unit finger
XMR2C vbpc iref r2 vss sg13_lv_nmos w=40u l=2u ng=4 $ as XMRC, half
XMR3 r3 iref vss vss sg13_lv_nmos w=1u l=16u $ 0.5 Iref into the vbb diode, one unit finger
XMR3C vbb iref r3 vss sg13_lv_nmos w=40u l=2u ng=4 $ as XMRC, half
* PMOS source bias, wide-swing
XMPB psrc vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=4 $ unit of the OTA sources and tail, 1 um fingers of 0.25 Iref
XMPBC vbp vbpc psrc vdd sg13_lv_pmos w=4u l=0.5u ng=4 $ unit of the OTA PMOS cascodes
* vbpc diode, a stack of short devices so that its threshold matches the cascode's
XMPD1 pd1 vbpc vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ four in series, density ratio 16 to the cascode
XMPD2 pd2 vbpc pd1 vdd sg13_lv_pmos w=0.5u l=0.5u $ as XMPD1
XMPD3 pd3 vbpc pd2 vdd sg13_lv_pmos w=0.5u l=0.5u $ as XMPD1
XMPD4 vbpc vbpc pd3 vdd sg13_lv_pmos w=0.5u l=0.5u $ as XMPD1
* booster tail bias
XMPV vbb vbb vdd vdd sg13_lv_pmos w=2u l=1u ng=2 $ same fingers as XMPB, 0.5 Iref
* NMOS sink bias with the folding-node reference
* The sink unit and a wide upper device share vbn, so the node between them, vfold, sits
* near UT ln(1 + 18) whatever the current: 0.11 to 0.15 V at 85 C at both rates. The boosters
* hold the OTA's folding nodes at vfold, so the sinks stay saturated at both rates and
* their output conductance keeps the boosters' noise out. At ff_hot vbn lies below vfold,
* so the stack's top, vd, is lifted one diode above vbn, and the diode's current returns
* through a sink unit of its own.
XMP2 p2 vbp vdd vdd sg13_lv_pmos w=5u l=1u ng=5 $ 1.25 Iref, 1 Iref for the stack and 0.25 Iref for the lift
XMP2C vd vbpc p2 vdd sg13_lv_pmos w=5u l=0.5u ng=5 $ cascode for an accurate copy
XMNBC vd vbn vfold vss sg13_lv_nmos w=72u l=1u ng=8 $ 18 times the unit's W/L at the same length, so the thresholds match
XMNB vfold vbn vss vss sg13_lv_nmos w=4u l=1u ng=4 $ 1 Iref, four fingers of the OTA sink unit, at the sinks' drain voltage
XMF vd vd vbn vss sg13_lv_nmos w=2u l=16u ng=2 $ long for a large drop, holds the upper device above 2 UT at ff_hot
XMFS vbn vbn vss vss sg13_lv_nmos w=1u l=1u $ one sink unit, 0.25 Iref, so the lift takes a quarter of the stack's share
* cascode clamp bias
XMP3 p3 vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=2 $ 0.5 Iref into the vbnc diode
XMP3C vbnc vbpc p3 vdd sg13_lv_pmos w=2u l=0.5u ng=2 $ cascode for an accurate copy
* vbnc diode for the cascode gate clamps, a stack of short devices
XMND1 vbnc vbnc nd1 vss sg13_lv_nmos w=0.5u l=0.5u $ eight in series, near the cascode gates so that the clamps stay off
XMND2 nd1 vbnc nd2 vss sg13_lv_nmos w=0.5u l=0.5u $ as XMND1
XMND3 nd2 vbnc nd3 vss sg13_lv_nmos w=0.5u l=0.5u $ as XMND1
XMND4 nd3 vbnc nd4 vss sg13_lv_nmos w=0.5u l=0.5u $ as XMND1
XMND5 nd4 vbnc nd5 vss sg13_lv_nmos w=0.5u l=0.5u $ as XMND1
XMND6 nd5 vbnc nd6 vss sg13_lv_nmos w=0.5u l=0.5u $ as XMND1
XMND7 nd6 vbnc nd7 vss sg13_lv_nmos w=0.5u l=0.5u $ as XMND1
XMND8 nd7 vbnc vss vss sg13_lv_nmos w=0.5u l=0.5u $ as XMND1
* off state, every bias to its off rail
XMOP1 vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ off devices on diode nodes are PMOS or short NMOS
XMOP2 vbpc en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as above
XMOP3 vbb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as above
XMON1 vbn enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum length, 0.4 nA when off at ff_hot
XMON2 vbnc enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ as above
XMON3 iref enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ as above
.ends sh_bias
