* hpf: the trap filter with its coils between 50 ohm source and load

.include circuit/coils.spice
.include circuit/hpf.spice

XHPF rfin out trap 0 hpf
XHPFCOILS rfin out trap 0 hpf_coils

* 1 V EMF behind 50 ohm, 50 ohm load
VSRC src 0 dc 0 ac 1
RSRC src rfin 50
RLOAD out 0 50

.control
set filetype=ascii
save v(src) v(out)
ac lin 1601 2e9 10e9
write hpf.raw v(src) v(out)
.endc
.end
