Zamtic model bench, the whole channel from enable at levels across full scale
.include ../stimulus.sp

* the model bench writes the top and its instance, and vpressure, one level a cycle from
* cycle 4 stepped while the input reset holds

* the model's gain is held to 2% of this run's
.option reltol=1e-4 method=gear

.control
save v(inp) v(inn) v(outp) v(outn)
tran 5n $&stop
rusage time
wrdata channel_wave.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
