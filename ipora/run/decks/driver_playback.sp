* ${title}
.option ${options}

vin in 0 ${input_wave}
${driver_instance}
${driver_model}
cout out 0 ${c_out}
cmiller in out ${c_miller}

${load}

.tran ${step} ${stop} 0 ${max_step}
.meas tran out_low min v(out)
.meas tran out_high max v(out)
${measures}
.end
