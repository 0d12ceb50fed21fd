Malgap VREF over temperature
.include ../ip/malgap.spice
.param cload=20p iload=0

* SUPPLY AND PD
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 {iload}

* each point starts from a supply ramp, so none can rest in the zero-current state
.control
echo "temperature vref" > tc.dat
foreach celsius -40 -20 0 20 40 60 80 100 115 125 140 150
  option temp=$celsius
  tran 100n 40u
  let vref_end = v(vref)[length(v(vref)) - 1]
  echo "$celsius $&vref_end" >> tc.dat
end
.endc
.end
