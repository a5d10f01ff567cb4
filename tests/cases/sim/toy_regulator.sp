* A linear regulator of ideal elements whose loop gain is known in closed form; a test input
* for the benches and their readers, never a design. Its loop gain at the VOUT-VSENSE probe is
* T(s) = beta * GM1 * Zea(s) * GM2 * Zout(s), with Zea = REA || CEA, Zout = RDS || (R1+R2) || COUT,
* beta = R2/(R1+R2).
.param GM1=10u REA=10meg CEA=100p GM2=10m RDS=20k R1V=100k R2V=100k COUTV=1p
.subckt toy_regulator VIN VOUT VSENSE VREF GND_net IBIAS
G1 GND_net ea fb VREF {GM1}
REA ea VIN {REA}
CEA ea VIN {CEA}
G2 VIN VOUT VIN ea {GM2}
RDS VIN VOUT {RDS}
COUT VOUT GND_net {COUTV}
R1 VSENSE fb {R1V}
R2 fb GND_net {R2V}
RB IBIAS GND_net 100k
.ends
