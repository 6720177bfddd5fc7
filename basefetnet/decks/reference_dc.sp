* basefetnet reference DC solutions of %cell
%models
.option gmin=%gmin
.temp %temperature

* CELL
%subckt

* BENCH
xcell %ports %cell
%sources

.control
set filetype=binary
%steps
.endc
.end
