* ${title}
.lib cornerMOSlv.lib ${section}
.include cell.sp
.temp ${temp}
.option ${options}

vvdd vdd 0 ${vdd}
vvss vss 0 0
${sources}

xdut ${nodes} ${cell}
${loads}

.tran ${step} ${stop} 0 ${max_step}
.meas tran charge_rise integ i(v${pin}) from=${rise_from} to=${rise_to}
.meas tran charge_fall integ i(v${pin}) from=${fall_from} to=${fall_to}
${measures}
.end
