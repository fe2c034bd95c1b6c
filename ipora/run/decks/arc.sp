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
${measures}
.end
