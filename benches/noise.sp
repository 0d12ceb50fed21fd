Malgap output noise
.include ../ip/malgap.spice
.param cload=20p iload=0

* SUPPLY AND PD
Vsup vsup 0 DC {vdd} AC 1
Rsup vsup vdd 1
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 {iload}

* malgap.settled runs this deck at the power-up's state: a transient operating
* point, which option keepopinfo keeps as the plot before each noise run's own;
* settled checks each one (op_*.dat) against a power-up run
.control
set wr_singlescale
set wr_vecnames
* every generator's density at 10 kHz, for the split by block
noise v(vref) Vsup dec 1 10k 10k 1
set filetype=ascii
write noise_10k.raw
setplot previous
wrdata op_noise_10k.dat v(vref) v(xdut.starved)

noise v(vref) Vsup dec 20 10 1Meg
let noise_uvrms = onoise_total*1e6
print noise_uvrms
* the output density over frequency, for the datasheet's curve: the spectrum is the
* plot made just before the integrated one that this run left current
setplot previous
wrdata noise_density.dat onoise_spectrum
setplot previous
wrdata op_noise.dat v(vref) v(xdut.starved)

* the part above 100 kHz
noise v(vref) Vsup dec 20 100k 1Meg
let noise_above_100k_uvrms = onoise_total*1e6
print noise_above_100k_uvrms
setplot previous
setplot previous
wrdata op_noise_above_100k.dat v(vref) v(xdut.starved)
.endc
.end
