* ldo_core: written by abrail.layout from the block description
.SUBCKT ldo_core VIN VOUT VSENSE VREF GND IBIAS
MN_BIAS IBIAS IBIAS GND sub! sg13_hv_nmos w=4000n l=8000n ng=1 m=1
MN_PB vbp IBIAS GND sub! sg13_hv_nmos w=4000n l=8000n ng=1 m=1
MP_BIAS vbp vbp VIN P_BIAS_well sg13_hv_pmos w=8000n l=2000n ng=1 m=1
MP_CBN vbnc vbp VIN P_CBN_well sg13_hv_pmos w=4000n l=2000n ng=1 m=1
MN_CBD vbnc vbnc GND sub! sg13_hv_nmos w=500n l=8000n ng=1 m=1
MN_CBP vbpc IBIAS GND sub! sg13_hv_nmos w=2000n l=8000n ng=1 m=1
MP_CBD vbpc vbpc VIN P_CBD_well sg13_hv_pmos w=1000n l=2000n ng=1 m=1
MP_TAIL tail vbp VIN P_TAIL_well sg13_hv_pmos w=24000n l=2000n ng=2 m=1
MP_IN1 fold VREF tail P_IN1_well sg13_hv_pmos w=40000n l=2000n ng=4 m=1
MP_IN2 foldb fb tail P_IN2_well sg13_hv_pmos w=40000n l=2000n ng=4 m=1
MN_F1 fold IBIAS GND sub! sg13_hv_nmos w=21000n l=8000n ng=2 m=1
MN_F2 foldb IBIAS GND sub! sg13_hv_nmos w=21000n l=8000n ng=2 m=1
MN_CASC1 gate vbnc fold sub! sg13_hv_nmos w=4000n l=1000n ng=1 m=1
MN_CASC2 nmir vbnc foldb sub! sg13_hv_nmos w=4000n l=1000n ng=1 m=1
MP_LOAD1 pl1 nmir VIN P_LOAD1_well sg13_hv_pmos w=16000n l=2000n ng=2 m=1
MP_LOAD2 pl2 nmir VIN P_LOAD2_well sg13_hv_pmos w=16000n l=2000n ng=2 m=1
MP_LCASC1 gate vbpc pl1 P_LCASC1_well sg13_hv_pmos w=16000n l=1000n ng=2 m=1
MP_LCASC2 nmir vbpc pl2 P_LCASC2_well sg13_hv_pmos w=16000n l=1000n ng=2 m=1
MN_SF vmir VSENSE nc2 sub! sg13_hv_nmos w=28000n l=1000n ng=2 m=1
MN_SFB nc2 IBIAS GND sub! sg13_hv_nmos w=5400n l=8000n ng=1 m=1
CC2 nc2 GND cap_cmim w=23000n l=23000n m=1
MP_VM1 pv1 vmir VIN P_VM1_well sg13_hv_pmos w=8000n l=2000n ng=1 m=1
MP_VC1 vmir vbpc pv1 P_VC1_well sg13_hv_pmos w=4000n l=500n ng=1 m=1
MP_VM2 pv2 vmir VIN P_VM2_well sg13_hv_pmos w=16000n l=2000n ng=2 m=1
MP_VC2 fold vbpc pv2 P_VC2_well sg13_hv_pmos w=8000n l=500n ng=2 m=1
MN_SFR vmirr VSENSE nc2r sub! sg13_hv_nmos w=28000n l=1000n ng=2 m=1
MN_SFBR nc2r IBIAS GND sub! sg13_hv_nmos w=5400n l=8000n ng=1 m=1
MP_VMR1 pvr1 vmirr VIN P_VMR1_well sg13_hv_pmos w=8000n l=2000n ng=1 m=1
MP_VCR1 vmirr vbpc pvr1 P_VCR1_well sg13_hv_pmos w=4000n l=500n ng=1 m=1
MP_VMR2 pvr2 vmirr VIN P_VMR2_well sg13_hv_pmos w=16000n l=2000n ng=2 m=1
MP_VCR2 foldb vbpc pvr2 P_VCR2_well sg13_hv_pmos w=8000n l=500n ng=2 m=1
MPASS VOUT gate VIN PASS_well sg13_hv_pmos w=400000n l=500n ng=40 m=1
CCM gate VOUT cap_cmim w=24000n l=24000n m=1
RTOP1 VSENSE rt1 sub! rhigh w=2000n l=70000n b=0 m=1
RTOP2 rt1 rt2 sub! rhigh w=2000n l=70000n b=0 m=1
RTOP3 rt2 rt3 sub! rhigh w=2000n l=70000n b=0 m=1
RTOP4 rt3 fb sub! rhigh w=2000n l=70000n b=0 m=1
RBOT1 fb rb1 sub! rhigh w=2000n l=70000n b=0 m=1
RBOT2 rb1 rb2 sub! rhigh w=2000n l=70000n b=0 m=1
RBOT3 rb2 rb3 sub! rhigh w=2000n l=70000n b=0 m=1
RBOT4 rb3 GND sub! rhigh w=2000n l=70000n b=0 m=1
COUT1 VOUT GND cap_cmim w=74000n l=74000n m=1
COUT2 VOUT GND cap_cmim w=74000n l=74000n m=1
COUT3 VOUT GND cap_cmim w=74000n l=74000n m=1
COUT4 VOUT GND cap_cmim w=74000n l=74000n m=1
COUT5 VOUT GND cap_cmim w=74000n l=74000n m=1
COUT6 VOUT GND cap_cmim w=74000n l=74000n m=1
RN_BIAS_ptap1_bot GND sub! ptap1 A=8.3382e-12 P=2.294e-05
RN_PB_ptap1_bot GND sub! ptap1 A=8.3382e-12 P=2.294e-05
RP_BIAS_ntap1_bot VIN P_BIAS_well ntap1 A=3.6582e-12 P=1.094e-05
RP_CBN_ntap1_bot VIN P_CBN_well ntap1 A=3.6582e-12 P=1.094e-05
RN_CBD_ptap1_bot GND sub! ptap1 A=8.3382e-12 P=2.294e-05
RN_CBP_ptap1_bot GND sub! ptap1 A=8.3382e-12 P=2.294e-05
RP_CBD_ntap1_bot VIN P_CBD_well ntap1 A=3.6582e-12 P=1.094e-05
RP_TAIL_ntap1_bot VIN P_TAIL_well ntap1 A=5.5146e-12 P=1.57e-05
RP_IN1_ntap1_bot tail P_IN1_well ntap1 A=9.2274e-12 P=2.522e-05
RP_IN2_ntap1_bot tail P_IN2_well ntap1 A=9.2274e-12 P=2.522e-05
RN_F1_ptap1_bot GND sub! ptap1 A=1.48746e-11 P=3.97e-05
RN_F2_ptap1_bot GND sub! ptap1 A=1.48746e-11 P=3.97e-05
RN_CASC1_ptap1_bot GND sub! ptap1 A=2.8782e-12 P=8.94e-06
RN_CASC2_ptap1_bot GND sub! ptap1 A=2.8782e-12 P=8.94e-06
RP_LOAD1_ntap1_bot VIN P_LOAD1_well ntap1 A=5.5146e-12 P=1.57e-05
RP_LOAD2_ntap1_bot VIN P_LOAD2_well ntap1 A=5.5146e-12 P=1.57e-05
RP_LCASC1_ntap1_bot VIN P_LCASC1_well ntap1 A=3.9546e-12 P=1.17e-05
RP_LCASC2_ntap1_bot VIN P_LCASC2_well ntap1 A=3.9546e-12 P=1.17e-05
RN_SF_ptap1_bot GND sub! ptap1 A=3.9546e-12 P=1.17e-05
RN_SFB_ptap1_bot GND sub! ptap1 A=8.3382e-12 P=2.294e-05
RP_VM1_ntap1_bot VIN P_VM1_well ntap1 A=3.6582e-12 P=1.094e-05
RP_VC1_ntap1_bot VIN P_VC1_well ntap1 A=2.4882e-12 P=7.94e-06
RP_VM2_ntap1_bot VIN P_VM2_well ntap1 A=5.5146e-12 P=1.57e-05
RP_VC2_ntap1_bot VIN P_VC2_well ntap1 A=3.1746e-12 P=9.7e-06
RN_SFR_ptap1_bot GND sub! ptap1 A=3.9546e-12 P=1.17e-05
RN_SFBR_ptap1_bot GND sub! ptap1 A=8.3382e-12 P=2.294e-05
RP_VMR1_ntap1_bot VIN P_VMR1_well ntap1 A=3.6582e-12 P=1.094e-05
RP_VCR1_ntap1_bot VIN P_VCR1_well ntap1 A=2.4882e-12 P=7.94e-06
RP_VMR2_ntap1_bot VIN P_VMR2_well ntap1 A=5.5146e-12 P=1.57e-05
RP_VCR2_ntap1_bot VIN P_VCR2_well ntap1 A=3.1746e-12 P=9.7e-06
RPASS_ntap1_bot VIN PASS_well ntap1 A=2.93826e-11 P=7.69e-05
.ENDS ldo_core
