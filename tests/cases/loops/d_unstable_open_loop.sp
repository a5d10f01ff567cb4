* Planted loop (d): an open loop with an unstable pole pair, the closed loop stable.
* A test input of ideal elements for the loop readers, never a design; tests/test_planted_loops.py
* holds its answers in closed form.
* T(s) = K lead(s) / ((1 - s/(|q| w0) + s^2/w0^2) (1 + s/wout)): the pair's negative resistance puts
* its poles in the right half plane (P = 2); the loop encircles -1 twice counterclockwise
* (N = -2), and the closed loop has none there (Z = 0).
.param TWOPI=6.283185307179586
.param K=5 F0=3e5 Q0=-2 FZ=1.5e5 FP=1e7 FOUT=6e6 IKICK=1e-6
.subckt pair in out f=1 q=1
* 1 / (1 + s/(q w) + s^2/w^2), w = 2 pi f: a buffered series R, L, C, read across C; a
* negative q makes R negative and puts the pair in the right half plane
E1 a 0 in 0 1
R1 a b {1k/q}
L1 b out {1k/(TWOPI*f)}
C1 out 0 {1/(TWOPI*f*1k)}
.ends
.subckt lead in out fz=1 fp=1
* (1 + s/(2 pi fz)) / (1 + s/(2 pi fp)) = 1 + (fp/fz - 1) s/(2 pi fp) / (1 + s/(2 pi fp)): a
* buffered high-pass at fp, added to the input by a buffer stacked on another
E1 a 0 in 0 1
C1 a hp {1/(TWOPI*fp*1k)}
R1 hp 0 1k
E2 out a hp 0 {fp/fz - 1}
.ends
* VSENSE feeds the chain through buffers; the chain's end drives VOUT, loaded by RL || RS and COUT.
RS vsense 0 2k
X1 vsense n1 pair f={F0} q={Q0}
X2 n1 x lead fz={FZ} fp={FP}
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
