Non-reciprocal two-port of twoport_sp.sp on the sp_grid bench's linear grid
* Writes sp_grid_hi.raw with port 1 at p1 and port 2 at p2, then
* sp_grid_lo.raw with the ports swapped, in the current folder.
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
sp lin 1597 100e6 40e9
write sp_grid_hi.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
alterparam pa=2
alterparam pb=1
reset
sp lin 1597 100e6 40e9
write sp_grid_lo.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
