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

.control
run
* a run that fails inside a control block leaves the exit status at 0, so it is set here from
* how far the transient got; a time step too small then sends the trial to its finer deck
let last = time[length(time) - 1]
if last < ${end}
  echo "the transient stopped at $$&last s, before ${end} s"
  quit 1
end
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ${data} ${probes}
* in batch mode ngspice would run the analysis again after the control block
quit
.endc
.end
