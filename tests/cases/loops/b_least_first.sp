* Planted loop (b), least margin first: |T| falls through 1, rises back and falls again.
* A test input of ideal elements for the loop readers, never a design; tests/test_planted_loops.py
* holds its answers in closed form.
* T(s) = K notch(s) / ((1 + s/w1) (1 + s/w2) (1 + s/wout)): a notch at fn takes |T| below 1 and
* back; the first crossing, on the notch's lagging side, has the least margin of the three.
.param TWOPI=6.283185307179586
.param K=1500 F1=1e3 FN=3e5 QZ=3 QP=0.5 F2=5e6 FOUT=20e6 IKICK=1e-6
.subckt lowpass in out f=1
* 1 / (1 + s/(2 pi f)): a buffered RC
E1 a 0 in 0 1
R1 a out 1k
C1 out 0 {1/(TWOPI*1k*f)}
.ends
.subckt notch in out f=1 qz=1 qp=1
* (1 + s/(qz w) + s^2/w^2) / (1 + s/(qp w) + s^2/w^2), w = 2 pi f: a buffer drives a resistor
* into a series R, L, C, read at their top
E1 a 0 in 0 1
R1 a out {1k/qp - 1k/qz}
R2 out b {1k/qz}
L1 b c {1k/(TWOPI*f)}
C1 c 0 {1/(TWOPI*f*1k)}
.ends
* VSENSE feeds the chain through buffers; the chain's end drives VOUT, loaded by RL || RS and COUT.
RS vsense 0 2k
X1 vsense n1 lowpass f={F1}
X2 n1 n2 notch f={FN} qz={QZ} qp={QP}
X3 n2 x lowpass f={F2}
GOUT vout 0 x 0 {K/1k}
RL vout 0 2k
COUT vout 0 {1/(TWOPI*1k*FOUT)}
* Tian's probe as abrail's loop-gain bench places it, and a kick for the closed-loop transient.
VPROBE vout vsense DC 0 AC 1
IPROBE 0 vout DC 0 AC 0
IKICK 0 vout PULSE(0 {IKICK} 10u 1n 1n 20n)
.options itl1=100 itl2=50 itl4=10
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 100 1 1e9
wrdata tian_v.txt v(vout) v(vsense) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 100 1 1e9
wrdata tian_i.txt v(vout) v(vsense) i(vprobe)
tran 1e-8 6e-5 0 1e-8
rusage tranpoints rejected
linearize v(vout)
wrdata kick.txt v(vout)
.endc
.end
