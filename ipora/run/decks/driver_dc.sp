* ${title}
.lib cornerMOSlv.lib ${section}
.include stage.sp
.temp ${temp}
.option ${options}

vvdd vdd 0 ${vdd}
vvss vss 0 0
vin in 0 0
vout out 0 0

xstage out in vdd vss ${stage}

* V(out) is the inner sweep, V(in) the outer
.dc vout ${low} ${high} ${step} vin ${low} ${high} ${step}

.control
run
* ngspice counts a source's current from its + node through the source, so the current
* that the stage drives into out flows on into vout and is i(vout) itself
let iout = i(vout)
set wr_singlescale
set wr_vecnames
wrdata ${data} v(out) v(in) iout
* in batch mode ngspice would run the analysis again after the control block
quit
.endc
.end
