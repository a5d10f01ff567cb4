* Planted loop (c): a stable loop whose phase passes -360 degrees.
* A test input of ideal elements for the loop readers, never a design; tests/test_planted_loops.py
* holds its answers in closed form.
* T(s) = K lead(s) allpass(s)^2 / ((1 + s/w1) (1 + s/(q wr) + s^2/wr^2) (1 + s/wout)): after the
* first crossing the two all-passes take the phase to -360 degrees with |T| near 1/3, and the
* pole pair at fr lifts |T| through 1 and back on an excursion below the real axis, where the
* phase, unwrapped from DC, lies below -360 degrees (180 + phase would read below -180).
.param TWOPI=6.283185307179586
.param K=1000 F1=1e2 FZ=3e5 FP=3e7 FA=2e6 FR=2e7 QR=6 FOUT=3e8 IKICK=1e-6
.subckt lowpass in out f=1
* 1 / (1 + s/(2 pi f)): a buffered RC
E1 a 0 in 0 1
R1 a out 1k
C1 out 0 {1/(TWOPI*1k*f)}
.ends
.subckt lead in out fz=1 fp=1
* (1 + s/(2 pi fz)) / (1 + s/(2 pi fp)) = 1 + (fp/fz - 1) s/(2 pi fp) / (1 + s/(2 pi fp)): a
* buffered high-pass at fp, added to the input by a buffer stacked on another
E1 a 0 in 0 1
C1 a hp {1/(TWOPI*fp*1k)}
R1 hp 0 1k
E2 out a hp 0 {fp/fz - 1}
.ends
.subckt allpass in out f=1
* (1 - s/(2 pi f)) / (1 + s/(2 pi f)) = 2 / (1 + s/(2 pi f)) - 1: a buffered RC, doubled, less
* the input, by stacked buffers
E1 a 0 in 0 1
R1 a lp 1k
C1 lp 0 {1/(TWOPI*f*1k)}
E2 b 0 in 0 -1
E3 out b lp 0 2
.ends
.subckt pair in out f=1 q=1
* 1 / (1 + s/(q w) + s^2/w^2), w = 2 pi f: a buffered series R, L, C, read across C
E1 a 0 in 0 1
R1 a b {1k/q}
L1 b out {1k/(TWOPI*f)}
C1 out 0 {1/(TWOPI*f*1k)}
.ends
* VSENSE feeds the chain through buffers; the chain's end drives VOUT, loaded by RL || RS and COUT.
RS vsense 0 2k
X1 vsense n1 lowpass f={F1}
X2 n1 n2 lead fz={FZ} fp={FP}
X3 n2 n3 allpass f={FA}
X4 n3 n4 allpass f={FA}
X5 n4 x pair f={FR} q={QR}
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
tran 1e-9 3e-5 0 1e-9
rusage tranpoints rejected
linearize v(vout)
wrdata kick.txt v(vout)
.endc
.end
