* Raw files for the reader's tests: one complex (.ac), one real spectrum (.noise) and one
* operating-point plot, written together, binary and ASCII, from the same run.
vs1 s1 0 dc 1 ac 1
r1 s1 p1 50
r2 p1 m 25
c1 m 0 2p
r3 m 0 75
.control
set num_threads=1
op
ac lin 5 0.5g 2.5g
noise v(m) vs1 lin 5 0.5g 2.5g
write all_bin.raw ac1.all noise1.all op1.all
set filetype=ascii
write all_ascii.raw ac1.all noise1.all op1.all
.endc
.end
