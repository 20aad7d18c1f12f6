Non-reciprocal two-port, fixture of the lnameas tests
* Port nodes p1 and p2: RIN from p1 to ground, RF from p1 to p2, a VCCS
* drawing GM v(p1) out of p2, ROUT from p2 to ground. Admittance matrix:
*   Y = [[1/RIN + 1/RF, -1/RF], [GM - 1/RF, 1/ROUT + 1/RF]].
* Writes sp_hi.raw with port 1 at p1 and port 2 at p2, then sp_lo.raw with
* the ports swapped (port 1 at p2), in the current folder.
.param rin=100 rf=2k gm=0.1 rout=200
.param pa=1 pb=2
V1 p1 0 dc 0 ac 1 portnum {pa} z0 50
V2 p2 0 dc 0 ac 0 portnum {pb} z0 50
Rin p1 0 {rin}
Rf p1 p2 {rf}
G1 p2 0 p1 0 {gm}
Rout p2 0 {rout}
.control
set num_threads=1
set filetype=ascii
sp dec 10 1e6 100e9
write sp_hi.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
alterparam pa=2
alterparam pb=1
reset
sp dec 10 1e6 100e9
write sp_lo.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
