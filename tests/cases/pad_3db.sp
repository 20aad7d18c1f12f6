Matched 3 dB resistive pad, fixture of the lnameas tests
* A T pad of loss L = 3 dB in Z0 = 50 ohm, K = 10^(L/20):
* series arms Z0 (K-1)/(K+1), shunt arm Z0 2K/(K^2-1). Driven by a 1 V AC
* EMF through 50 ohm at RFIN, loaded by a noiseless 50 ohm (G element) at
* RFOUT: gain V(rfout)/V(rfin) = 1/K and IEEE noise figure = 3 dB. The source
* resistor is noiseless, as in the noise bench, so 4 k 290 K 50 ohm is added in
* the measurement.
* Everything is at 290 K (.options temp). Note: an instance 'temp=' on a
* resistor does not set its noise temperature in ngspice 45; use
* .options temp or dtemp.
* Writes noise.raw, ac_hi.raw, ac_lo.raw and ac_hi_again.raw (the same run) and
* ac_stop.raw (2.4 to 5.9 GHz) in the current folder.
.options temp=16.85 tnom=16.85
.param k={pwr(10, 3/20)}
Vs src 0 DC 0 AC 1
Rs src rfin 50 noisy=0
R1 rfin mid {50*(k-1)/(k+1)}
R2 mid 0 {50*2*k/(k*k-1)}
R3 mid rfout {50*(k-1)/(k+1)}
GL rfout 0 rfout 0 20m
.control
set num_threads=1
set filetype=ascii
noise v(rfout) vs lin 21 5e9 10e9
setplot noise1
write noise.raw frequency inoise_spectrum
ac lin 21 5e9 10e9
write ac_hi.raw frequency v(rfin) v(rfout)
write ac_lo.raw frequency v(rfin) v(rfout)
write ac_hi_again.raw frequency v(rfin) v(rfout)
ac lin 141 2.4e9 5.9e9
write ac_stop.raw frequency v(rfin) v(rfout)
.endc
.end
