loopgain_two_pole: inverting gain with poles at 1 MHz and 100 MHz, broken by a Tian probe
.param gain=-200
.param loop_v=0 loop_i=0

* the loop's input side, loaded as heavily as its output side
rin b 0 1k

* gain, two buffered poles and an output resistance equal to rin
e1 n1 0 b 0 {gain}
r1 n1 p1 1k
c1 p1 0 159.1549p
e2 n2 0 p1 0 1
r2 n2 p2 1k
c2 p2 0 1.591549p
e3 n3 0 p2 0 1
rout n3 loop_output 1k

* probe from the loop's output to its input
vloop loop_output b dc 0 ac {loop_v}
iloop 0 loop_output dc 0 ac {loop_i}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam loop_v=1
reset
ac dec 20 1k 10g
wrdata loopgain_voltage.txt v(loop_output) v(b) i(vloop)
alterparam loop_v=0
alterparam loop_i=1
reset
ac dec 20 1k 10g
wrdata loopgain_current.txt v(loop_output) v(b) i(vloop)
.endc
.end
