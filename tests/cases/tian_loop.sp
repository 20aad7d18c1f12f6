Two-pole loop of ideal controlled sources, fixture of the lnameas tests
* Tian's double injection at the break between x and y. Forward path from
* y: gain -A0 (E1), pole 1/(R1 C1) = 1e6 rad/s, buffer, pole 1/(R2 C2) =
* 1e8 rad/s, buffer, output resistance ROUT into x; the loop is closed
* through the probe into y, loaded by RIN. Return ratio:
*   T(s) = A0 RIN/(RIN+ROUT) / ((1 + s/1e6) (1 + s/1e8)) = 50 / (...).
* Probe convention of lnameas.rf.tian_loop_gain: 'Vprobe x y', 'Iinj 0 x'.
* Writes loop_v.raw (voltage injection) and loop_i.raw (current injection)
* in the current folder.
.param a0=100 rin=1k rout=1k
Rin y 0 {rin}
E1 n1 0 y 0 {-a0}
R1 n1 p1 1k
C1 p1 0 1n
E2 n2 0 p1 0 1
R2 n2 p2 1k
C2 p2 0 10p
E3 d 0 p2 0 1
Rout d x {rout}
Vprobe x y DC 0 AC 1
Iinj 0 x DC 0 AC 0
.control
set num_threads=1
set filetype=ascii
ac dec 50 1e3 1e10
let vx = v(x)
let ix = i(vprobe)
write loop_v.raw frequency vx ix
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 50 1e3 1e10
let vx = v(x)
let ix = i(vprobe)
write loop_i.raw frequency vx ix
.endc
.end
