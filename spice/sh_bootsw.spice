* Bootstrapped NMOS switch
.subckt sh_bootsw vdd vss on onb a b

* Pass the signal
XMS a gate b vss sg13_lv_nmos w=6u l=0.13u ng=2 $ under 270 ohm at ss with bcs passives, flat within 60 ohm

* Hold vdd on the boost capacitor
XCB top bottom cap_cmim w=12.6u l=12.6u $ 240 fF, about twelve times its gate and top-plate load

* Precharge the capacitor while off
XMCH top gate vdd top sg13_lv_pmos w=1u l=0.13u $ gated by the switch gate, well at the boosted plate
XMBOT bottom onb vss vss sg13_lv_nmos w=1u l=0.13u $ bottom plate to ground

* Discharge the gate while off
XMOFF1 gate vdd mid vss sg13_lv_nmos w=1u l=0.13u $ keeps the boosted gate off the lower devices
XMOFF2 mid onb vss vss sg13_lv_nmos w=1u l=0.13u $ gate to ground in under 0.3 ns

* Precharge the gate from vdd at turn-on
* The capacitor then supplies less charge, so its floating bottom plate does not dip below ground.
XMPRE mid onb vdd vdd sg13_lv_pmos w=1u l=0.13u $ lifts the gate to vdd minus a threshold

* Lift the capacitor onto a while on
XMTOP gate pull top top sg13_lv_pmos w=1u l=0.13u $ top plate to gate, slow enough for a and b to meet first
XMSIG bottom gate a vss sg13_lv_nmos w=0.3u l=0.13u $ bottom plate to a, small for low leakage at a
XMON bottom on a vss sg13_lv_nmos w=0.15u l=0.13u $ holds the bottom plate up until the gate rises
XMPS pull on bottom vss sg13_lv_nmos w=0.15u l=0.13u $ starts the top-plate switch
XMPB pull gate bottom vss sg13_lv_nmos w=0.3u l=0.13u $ keeps pull one vdd below the top plate
XMPU pull on vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ opens the top-plate switch when off

.ends sh_bootsw
