* linear_loop: a loop of known gain for tests/test_loops.py
* A linear loop, broken as benches/cmloop.sp breaks each node: vz (+ at the load side b)
* and iz into the amplifier side a. b drives x through g1 into rx || cx, and x pulls current out of
* a through g2 into ra || ca, so T(s) = g1 g2 / ((1/rx + s cx) (1/ra + 1/rb + s (ca + cb))).
* The two runs and the sweep are those of the bench.
vz b a dc 0 ac 0
iz 0 a dc 0 ac 0

* load side
rb b 0 2meg
cb b 0 1p

* inner pole
g1 0 x b 0 100u
rx x 0 10k
cx x 0 1p

* amplifier side
g2 a 0 x 0 150u
ra a 0 1meg
ca a 0 2p

.control
set num_threads=1
alter @vz[acmag]=1
ac dec 40 1 1g
wrdata linear_loop_v.txt v(a) v(b)
alter @vz[acmag]=0
alter @iz[acmag]=1
ac dec 40 1 1g
wrdata linear_loop_i.txt i(vz)
alter @iz[acmag]=0
echo LINEAR LOOP DONE
.endc
.end
