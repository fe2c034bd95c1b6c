* ${title}
.lib cornerMOSlv.lib ${section}
.include cell.sp
.temp ${temp}
.option ${options}

vvdd vdd 0 ${vdd}
vvss vss 0 0
${sources}

* the ramp reaches the pin through a resistor and a capacitor that stand for the rest of a net,
* and the charge into the pin is integrated on a 1 fF capacitor, so that 1 V stands for 1 fC
vramp ramp 0 pwl(${ramp})
rnet ramp net ${r_net}
cnet net 0 ${c_net}
vmeter net ${pin} 0
fcharge 0 charge vmeter 1
ccharge charge 0 1e-15
rcharge charge 0 1e9

xdut ${nodes} ${cell}
${loads}

.tran ${step} ${stop} 0 ${max_step}
${measures}
.end
