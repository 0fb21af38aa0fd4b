* fine path: resistor-string DAC and its buffer onto C_A
.subckt fine_dac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vctrl iref vdda vssa
xstring fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 tap vdda vssa fdac
xbuf tap vctrl vctrl iref vdda vssa dac_buf
.ends fine_dac
