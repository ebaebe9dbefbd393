* Lossy reactive two-port: series R1 = 20 ohm and L1 = 5 nH from a to m, shunt R2 = 100 ohm
* and C2 = 2 pF at m = b. Its noise parameters move with frequency and Gamma_opt has an
* angle; scikit-rf's Circuit gives them from the same elements by Bosma's theorem.
.subckt rlc_net a b
r1 a n 20
l1 n b 5n
r2 b 0 100
c2 b 0 2p
.ends rlc_net
