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

* malgap.settled seeds the operating point from a power-up transient;
* one away from the working range prints no figure
.control
op
let vref_op = v(vref)
print vref_op
if vref_op > 1.164 and vref_op < 1.236
  * every generator's density at 10 kHz, for the split by block
  noise v(vref) Vsup dec 1 10k 10k 1
  setplot noise1
  set filetype=ascii
  write noise_10k.raw

  noise v(vref) Vsup dec 20 10 1Meg
  let noise_uvrms = onoise_total*1e6
  print noise_uvrms
  * the output density over frequency, for the datasheet's curve; the spectrum is the
  * plot made just before the integrated one that this run left current
  setplot previous
  set wr_singlescale
  set wr_vecnames
  wrdata noise_density.dat onoise_spectrum

  * the part above 100 kHz
  noise v(vref) Vsup dec 20 100k 1Meg
  let noise_above_100k_uvrms = onoise_total*1e6
  print noise_above_100k_uvrms

end
.endc
.end
