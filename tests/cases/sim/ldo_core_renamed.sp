* ldo_core behind a wrapper whose ports have other names and another order, the way a vendor's
* regulator comes: a test input of `abrail.bench`, which must give ldo_core's own figures. The
* test puts ldo_core's netlist in front of this text. Port to role: VDD_HV is VIN, OUT is VOUT,
* FB_IN is VSENSE, REF_IN is VREF, AVSS is GND, BIAS_SRC is IBIAS; SPARE is a port with no role,
* left open by the bench.
.subckt vendor_ldo AVSS SPARE REF_IN OUT FB_IN VDD_HV BIAS_SRC
XCORE VDD_HV OUT FB_IN REF_IN AVSS BIAS_SRC ldo_core
RSPARE SPARE AVSS 1meg
.ends vendor_ldo
