* Gain-boosted folded-cascode OTA
.subckt sh_ota vdd vss inp inn outp outn vbp vbpc vbnc vbn vbb vfold vcmfb
* tail
XMT tail vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=40 $ 10 Iref, 40 fingers of the vbp unit, 0.25 V headroom at 1.08 V
* input pair
XMIP foldn inp tail vdd sg13_lv_pmos w=24u l=0.4u ng=4 $ gm/Id near 20 gives gm1 of 145 uS or more at 2 MS/s
XMIN foldp inn tail vdd sg13_lv_pmos w=24u l=0.4u ng=4 $ matched to XMIP
* folding sinks, half fixed and half under common-mode control
XMSP foldp vbn vss vss sg13_lv_nmos w=22u l=1u ng=22 $ 5.5 Iref, 22 fingers of the vbn unit, long for output resistance
XMCMP foldp vcmfb vss vss sg13_lv_nmos w=22u l=1u ng=22 $ 5.5 Iref under the CMFB, so the sinks carry 1.1 Itail
XMSN foldn vbn vss vss sg13_lv_nmos w=22u l=1u ng=22 $ matched to XMSP
XMCMN foldn vcmfb vss vss sg13_lv_nmos w=22u l=1u ng=22 $ matched to XMCMP
* boosted NMOS cascodes
XMCP outp gatep foldp vss sg13_lv_nmos w=12u l=0.5u ng=12 $ 6 Iref, 0.5 Iref a finger
XMCN outn gaten foldn vss sg13_lv_nmos w=12u l=0.5u ng=12 $ matched to XMCP
XBP vdd vss foldp vfold gatep vbb sh_boost
XBN vdd vss foldn vfold gaten vbb sh_boost
* cascode gate clamps, off unless a booster output collapses
XMKP vdd vbnc gatep vss sg13_lv_nmos w=0.3u l=0.13u $ minimum size, conducts only a threshold below vbnc
XMKN vdd vbnc gaten vss sg13_lv_nmos w=0.3u l=0.13u $ matched to XMKP
* PMOS cascoded sources
XMPP srcp vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=24 $ 6 Iref, 24 fingers of the vbp unit
XMPN srcn vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=24 $ matched to XMPP
XMQP outp vbpc srcp vdd sg13_lv_pmos w=24u l=0.5u ng=24 $ 6 Iref, 24 fingers of the bias cascode unit
XMQN outn vbpc srcn vdd sg13_lv_pmos w=24u l=0.5u ng=24 $ matched to XMQP
* output capacitor
XCO outp outn cap_cmim w=25u l=25u $ 0.94 pF across the outputs, 1.9 pF a side, sets the hold noise bandwidth below 200 uV at both rates
.ends sh_ota
