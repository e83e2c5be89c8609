* logic: switch driver levels at all 256 codes, and make-before-break, settling and bias charge at every segment boundary and sign flip

.param bias_m = 1.33 bias_l = 2.13
* gear, because trapezoidal steps ring on the off gate lines by some 20 mV. reltol=1e-4 and
* steps of at most 2 ns, because with longer steps the step collapses at some edges ("timestep
* too small"). rshunt (1 Tohm a node, well under a picoampere), because KLU found no first
* operating point of an earlier extraction without it
.option klu method=gear reltol=1e-4 rshunt=1e12

xdut B1 B2 B3 B4 B5 B6 B7 B8 GM1 GD1 GM2 GD2 GM4 GD4 GM8 GD8 GM16 GD16 GM32 GD32 GM64 GD64
+ G16P G16N G16D G8P G8N G8D G4P G4N G4D G2P G2N G2D G1P G1N G1D GHP GHN GHD VBM VBL VDD VSS logic

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0
vbm VBM 0 {bias_m}
vbl VBL 0 {bias_l}

* bits: in the dc sweep the Gray code of the index IDX, the one bit that changes from one
* code to the next ramped over the unit between them, because Newton fails to follow a
* whole step at ss and -40 C; in the transient the tables below, which are 0 at t = 0 and
* so leave the sweep alone, while IDX is back at 0
.func bit(x, k) = floor((x + 0.5) / k) - 2 * floor((x + 0.5) / (2 * k))
.func gray(x, k) = abs(bit(x, k) - bit(x, 2 * k))
.func ramp(x, k) = gray(floor(x + 1e-6), k)
+ + (gray(floor(x + 1e-6) + 1, k) - gray(floor(x + 1e-6), k)) * (x - floor(x + 1e-6))
vidx IDX 0 0
bb1 B1 0 v = {vdd} * (ramp(v(IDX), 128) + v(P1))
bb2 B2 0 v = {vdd} * (ramp(v(IDX), 64) + v(P2))
bb3 B3 0 v = {vdd} * (ramp(v(IDX), 32) + v(P3))
bb4 B4 0 v = {vdd} * (ramp(v(IDX), 16) + v(P4))
bb5 B5 0 v = {vdd} * (ramp(v(IDX), 8) + v(PM))
bb6 B6 0 v = {vdd} * (ramp(v(IDX), 4) + v(PM))
bb7 B7 0 v = {vdd} * (ramp(v(IDX), 2) + v(PM))
bb8 B8 0 v = {vdd} * (ramp(v(IDX), 1) + v(PM))

* transient codes, 400 ns each with 2 ns edges: 0 128 0, then 16s+15 16s+16 16s+15 for s = 0
* to 6, then 127 255 127 255, then 128+16s+15 128+16s+16 128+16s+15 for s = 6 down to 0.
* B5 to B8 are 0000 or 1111 at every code, so they share one table
vp1 P1 0 pwl(0 0 400n 0 402n 1 800n 1 802n 0 10000n 0 10002n 1 10400n 1 10402n 0 10800n 0
+ 10802n 1)
vp2 P2 0 pwl(0 0 5200n 0 5202n 1 5600n 1 5602n 0 6000n 0 6002n 1 14800n 1 14802n 0 15200n 0
+ 15202n 1 15600n 1 15602n 0)
vp3 P3 0 pwl(0 0 2800n 0 2802n 1 3200n 1 3202n 0 3600n 0 3602n 1 5200n 1 5202n 0 5600n 0 5602n 1
+ 6000n 1 6002n 0 7600n 0 7602n 1 8000n 1 8002n 0 8400n 0 8402n 1 12400n 1 12402n 0 12800n 0
+ 12802n 1 13200n 1 13202n 0 14800n 0 14802n 1 15200n 1 15202n 0 15600n 0 15602n 1 17200n 1
+ 17202n 0 17600n 0 17602n 1 18000n 1 18002n 0)
vp4 P4 0 pwl(0 0 1600n 0 1602n 1 2000n 1 2002n 0 2400n 0 2402n 1 2800n 1 2802n 0 3200n 0 3202n 1
+ 3600n 1 3602n 0 4000n 0 4002n 1 4400n 1 4402n 0 4800n 0 4802n 1 5200n 1 5202n 0 5600n 0
+ 5602n 1 6000n 1 6002n 0 6400n 0 6402n 1 6800n 1 6802n 0 7200n 0 7202n 1 7600n 1 7602n 0
+ 8000n 0 8002n 1 8400n 1 8402n 0 8800n 0 8802n 1 9200n 1 9202n 0 9600n 0 9602n 1 11200n 1
+ 11202n 0 11600n 0 11602n 1 12000n 1 12002n 0 12400n 0 12402n 1 12800n 1 12802n 0 13200n 0
+ 13202n 1 13600n 1 13602n 0 14000n 0 14002n 1 14400n 1 14402n 0 14800n 0 14802n 1 15200n 1
+ 15202n 0 15600n 0 15602n 1 16000n 1 16002n 0 16400n 0 16402n 1 16800n 1 16802n 0 17200n 0
+ 17202n 1 17600n 1 17602n 0 18000n 0 18002n 1 18400n 1 18402n 0 18800n 0 18802n 1 19200n 1
+ 19202n 0)
vpm PM 0 pwl(0 0 1200n 0 1202n 1 1600n 1 1602n 0 2000n 0 2002n 1 2800n 1 2802n 0 3200n 0 3202n 1
+ 4000n 1 4002n 0 4400n 0 4402n 1 5200n 1 5202n 0 5600n 0 5602n 1 6400n 1 6402n 0 6800n 0
+ 6802n 1 7600n 1 7602n 0 8000n 0 8002n 1 8800n 1 8802n 0 9200n 0 9202n 1 11600n 1 11602n 0
+ 12000n 0 12002n 1 12800n 1 12802n 0 13200n 0 13202n 1 14000n 1 14002n 0 14400n 0 14402n 1
+ 15200n 1 15202n 0 15600n 0 15602n 1 16400n 1 16402n 0 16800n 0 16802n 1 17600n 1 17602n 0
+ 18000n 0 18002n 1 18800n 1 18802n 0 19200n 0 19202n 1)

* loads: the gate capacitance of the switches that each line drives, channels held at the
* slave path's node levels
vlm LM 0 0.56
vll LL 0 1.24
xlgm1 LM GM1 LM 0 sg13_hv_nmos w=9.375u l=0.5u ng=1 m=1
xlgd1 LM GD1 LM 0 sg13_hv_nmos w=9.375u l=0.5u ng=1 m=1
xlgm2 LM GM2 LM 0 sg13_hv_nmos w=18.75u l=0.5u ng=2 m=1
xlgd2 LM GD2 LM 0 sg13_hv_nmos w=18.75u l=0.5u ng=2 m=1
xlgm4 LM GM4 LM 0 sg13_hv_nmos w=37.5u l=0.5u ng=4 m=1
xlgd4 LM GD4 LM 0 sg13_hv_nmos w=37.5u l=0.5u ng=4 m=1
xlgm8 LM GM8 LM 0 sg13_hv_nmos w=75u l=0.5u ng=8 m=1
xlgd8 LM GD8 LM 0 sg13_hv_nmos w=75u l=0.5u ng=8 m=1
xlgm16 LM GM16 LM 0 sg13_hv_nmos w=150u l=0.5u ng=16 m=1
xlgd16 LM GD16 LM 0 sg13_hv_nmos w=150u l=0.5u ng=16 m=1
xlgm32 LM GM32 LM 0 sg13_hv_nmos w=300u l=0.5u ng=32 m=1
xlgd32 LM GD32 LM 0 sg13_hv_nmos w=300u l=0.5u ng=32 m=1
xlgm64 LM GM64 LM 0 sg13_hv_nmos w=600u l=0.5u ng=64 m=1
xlgd64 LM GD64 LM 0 sg13_hv_nmos w=600u l=0.5u ng=64 m=1
xlg16p LL G16P LL 0 sg13_hv_nmos w=256u l=1u ng=32 m=1
xlg16n LL G16N LL 0 sg13_hv_nmos w=256u l=1u ng=32 m=1
xlg16d LL G16D LL 0 sg13_hv_nmos w=256u l=1u ng=32 m=1
xlg8p LL G8P LL 0 sg13_hv_nmos w=128u l=1u ng=16 m=1
xlg8n LL G8N LL 0 sg13_hv_nmos w=128u l=1u ng=16 m=1
xlg8d LL G8D LL 0 sg13_hv_nmos w=128u l=1u ng=16 m=1
xlg4p LL G4P LL 0 sg13_hv_nmos w=64u l=1u ng=8 m=1
xlg4n LL G4N LL 0 sg13_hv_nmos w=64u l=1u ng=8 m=1
xlg4d LL G4D LL 0 sg13_hv_nmos w=64u l=1u ng=8 m=1
xlg2p LL G2P LL 0 sg13_hv_nmos w=32u l=1u ng=4 m=1
xlg2n LL G2N LL 0 sg13_hv_nmos w=32u l=1u ng=4 m=1
xlg2d LL G2D LL 0 sg13_hv_nmos w=32u l=1u ng=4 m=1
xlg1p LL G1P LL 0 sg13_hv_nmos w=16u l=1u ng=2 m=1
xlg1n LL G1N LL 0 sg13_hv_nmos w=16u l=1u ng=2 m=1
xlg1d LL G1D LL 0 sg13_hv_nmos w=16u l=1u ng=2 m=1
xlghp LL GHP LL 0 sg13_hv_nmos w=8u l=1u ng=1 m=1
xlghn LL GHN LL 0 sg13_hv_nmos w=8u l=1u ng=1 m=1
xlghd LL GHD LL 0 sg13_hv_nmos w=8u l=1u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* truth table, one warm sweep over the codes and the points half-way between them
dc vidx 0 255 0.5
let code = (128 * b1 + 64 * b2 + 32 * b3 + 16 * b4 + 8 * b5 + 4 * b6 + 2 * b7 + b8) / vdd
let whole = (idx - floor(idx + 1e-6)) lt 0.25
wrdata logic_table.txt whole code gm1 gd1 gm2 gd2 gm4 gd4 gm8 gd8 gm16 gd16 gm32 gd32 gm64 gd64 g16p
+ g16n g16d g8p g8n g8d g4p g4n g4d g2p g2n g2d g1p g1n g1d ghp ghn ghd
+ vbm vbl

* stepped transient through the segment boundaries and sign flips
tran 50n 19602n 0 2n
let ivbm = -i(vbm)
let ivbl = -i(vbl)
wrdata logic_steps.txt vdd b1 b2 b3 b4 b5 b6 b7 b8
+ gm1 gd1 gm2 gd2 gm4 gd4 gm8 gd8 gm16 gd16 gm32 gd32 gm64 gd64 g16p g16n g16d g8p g8n g8d g4p
+ g4n g4d g2p g2n g2d g1p g1n g1d ghp ghn ghd
+ vbm vbl ivbm ivbl
.endc
.end
