* ldo_core: written by abrail from LdoCoreParams
.subckt ldo_core VIN VOUT VSENSE VREF GND_net IBIAS
XMN_BIAS IBIAS IBIAS GND_net GND_net sg13_hv_nmos w=4000n l=8000n ng=1 m=1
XMN_PB vbp IBIAS GND_net GND_net sg13_hv_nmos w=4000n l=8000n ng=1 m=1
XMP_BIAS vbp vbp VIN VIN sg13_hv_pmos w=8000n l=2000n ng=1 m=1
XMP_CBN vbnc vbp VIN VIN sg13_hv_pmos w=4000n l=2000n ng=1 m=1
XMN_CBD vbnc vbnc GND_net GND_net sg13_hv_nmos w=500n l=8000n ng=1 m=1
XMN_CBP vbpc IBIAS GND_net GND_net sg13_hv_nmos w=2000n l=8000n ng=1 m=1
XMP_CBD vbpc vbpc VIN VIN sg13_hv_pmos w=1000n l=2000n ng=1 m=1
XMP_TAIL tail vbp VIN VIN sg13_hv_pmos w=24000n l=2000n ng=2 m=1
XMP_IN1 fold VREF tail tail sg13_hv_pmos w=40000n l=2000n ng=4 m=1
XMP_IN2 foldb fb tail tail sg13_hv_pmos w=40000n l=2000n ng=4 m=1
XMN_F1 fold IBIAS GND_net GND_net sg13_hv_nmos w=21000n l=8000n ng=2 m=1
XMN_F2 foldb IBIAS GND_net GND_net sg13_hv_nmos w=21000n l=8000n ng=2 m=1
XMN_CASC1 gate vbnc fold GND_net sg13_hv_nmos w=4000n l=1000n ng=1 m=1
XMN_CASC2 nmir vbnc foldb GND_net sg13_hv_nmos w=4000n l=1000n ng=1 m=1
XMP_LOAD1 pl1 nmir VIN VIN sg13_hv_pmos w=16000n l=2000n ng=2 m=1
XMP_LOAD2 pl2 nmir VIN VIN sg13_hv_pmos w=16000n l=2000n ng=2 m=1
XMP_LCASC1 gate vbpc pl1 VIN sg13_hv_pmos w=16000n l=1000n ng=2 m=1
XMP_LCASC2 nmir vbpc pl2 VIN sg13_hv_pmos w=16000n l=1000n ng=2 m=1
XMN_SF vmir VSENSE nc2 GND_net sg13_hv_nmos w=28000n l=1000n ng=2 m=1
XMN_SFB nc2 IBIAS GND_net GND_net sg13_hv_nmos w=5400n l=8000n ng=1 m=1
XCC2 nc2 GND_net cap_cmim w=23000n l=23000n m=1
XMP_VM1 pv1 vmir VIN VIN sg13_hv_pmos w=8000n l=2000n ng=1 m=1
XMP_VC1 vmir vbpc pv1 VIN sg13_hv_pmos w=4000n l=500n ng=1 m=1
XMP_VM2 pv2 vmir VIN VIN sg13_hv_pmos w=16000n l=2000n ng=2 m=1
XMP_VC2 fold vbpc pv2 VIN sg13_hv_pmos w=8000n l=500n ng=2 m=1
XMN_SFR vmirr VSENSE nc2r GND_net sg13_hv_nmos w=28000n l=1000n ng=2 m=1
XMN_SFBR nc2r IBIAS GND_net GND_net sg13_hv_nmos w=5400n l=8000n ng=1 m=1
XMP_VMR1 pvr1 vmirr VIN VIN sg13_hv_pmos w=8000n l=2000n ng=1 m=1
XMP_VCR1 vmirr vbpc pvr1 VIN sg13_hv_pmos w=4000n l=500n ng=1 m=1
XMP_VMR2 pvr2 vmirr VIN VIN sg13_hv_pmos w=16000n l=2000n ng=2 m=1
XMP_VCR2 foldb vbpc pvr2 VIN sg13_hv_pmos w=8000n l=500n ng=2 m=1
XMPASS VOUT gate VIN VIN sg13_hv_pmos w=400000n l=500n ng=40 m=1
XCCM gate VOUT cap_cmim w=24000n l=24000n m=1
XRTOP1 VSENSE rt1 GND_net rhigh w=2000n l=70000n m=1
XRTOP2 rt1 rt2 GND_net rhigh w=2000n l=70000n m=1
XRTOP3 rt2 rt3 GND_net rhigh w=2000n l=70000n m=1
XRTOP4 rt3 fb GND_net rhigh w=2000n l=70000n m=1
XRBOT1 fb rb1 GND_net rhigh w=2000n l=70000n m=1
XRBOT2 rb1 rb2 GND_net rhigh w=2000n l=70000n m=1
XRBOT3 rb2 rb3 GND_net rhigh w=2000n l=70000n m=1
XRBOT4 rb3 GND_net GND_net rhigh w=2000n l=70000n m=1
XCOUT1 VOUT GND_net cap_cmim w=74000n l=74000n m=1
XCOUT2 VOUT GND_net cap_cmim w=74000n l=74000n m=1
XCOUT3 VOUT GND_net cap_cmim w=74000n l=74000n m=1
XCOUT4 VOUT GND_net cap_cmim w=74000n l=74000n m=1
XCOUT5 VOUT GND_net cap_cmim w=74000n l=74000n m=1
XCOUT6 VOUT GND_net cap_cmim w=74000n l=74000n m=1
.ends ldo_core
