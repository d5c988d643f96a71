* probe
vdd vin 0 {vdd}
xm1 vin vin 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1
.control
op
print i(vdd)
.endc
.end
