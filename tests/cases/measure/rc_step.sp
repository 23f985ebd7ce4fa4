* rc step for the output readers
V1 in 0 PULSE(0 1 10u 1u 1u 1 2)
R1 in out 1k
C1 out 0 100n

.control
tran 10u 400u

* write the step in every format the readers take
write rc_binary.raw v(in) v(out)
wrdata rc_wrdata.txt v(in) v(out)
set wr_vecnames
wrdata rc_wrdata_vecnames.txt v(in) v(out)
set wr_singlescale
wrdata rc_wrdata_named.txt v(in) v(out)
unset wr_vecnames
wrdata rc_wrdata_single.txt v(in) v(out)
set filetype=ascii
write rc_ascii.raw v(in) v(out)

* write two plots to one file
set filetype=binary
set appendwrite
write rc_two_plots.raw v(in) v(out)
write rc_two_plots.raw v(in) v(out)
unset appendwrite

* write a complex plot
ac dec 10 10 100k
write rc_ac.raw v(out)
.endc
.end
