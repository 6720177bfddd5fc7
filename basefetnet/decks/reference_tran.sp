* basefetnet reference transients of %cell, %related to %output
%models
.option gmin=%gmin reltol=%reltol
.temp %temperature

* CELL
%subckt

* BENCH
xcell %ports %cell
%sources
cload %output 0 1e-15

.control
set filetype=binary
%steps
.endc
.end
