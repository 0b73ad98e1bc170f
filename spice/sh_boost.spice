* Gain-boost amplifier
.subckt sh_boost vdd vss fold vfold gate vbb
* tail
XMT tail vbb vdd vdd sg13_lv_pmos w=7u l=1u ng=7 $ 1.75 Iref, 7 fingers of the vbb unit
* input pair, fold on the inverting side because the cascode follows its gate
XM1 mir vfold tail vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ weak inversion for gm, inputs near 0.15 V
XM2 gate fold tail vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ matched to XM1
* mirror load
XM3 mir mir vss vss sg13_lv_nmos w=1u l=1u $ long for gain, Vgs well below the 0.45 V output
XM4 gate mir vss vss sg13_lv_nmos w=1u l=1u $ matched to XM3
* compensation
XCC gate vss cap_cmim w=5u l=5u $ 40 fF with the cascode gate, the booster's dominant pole
.ends sh_boost
