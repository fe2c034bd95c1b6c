* ${title}
.include ${header}
.include ${netlist}
.option ${options}

* the header sets the temperature and the parameter vdd
vvdd vdd 0 {vdd}
vvss vss 0 0
${sources}

xdut ${ports} ${cell}
${loads}

.tran ${step} ${stop} 0 ${max_step}
${measures}
.end
