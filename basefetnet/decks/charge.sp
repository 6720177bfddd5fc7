* basefetnet charge table ${kind}, ${device}, format ${format}
${models}
.temp ${temperature}
* Tight tolerances, so that the drain lands on its grid through the nonlinear source
.option reltol=1e-6 vntol=1e-9

xm1 d g s b ${device} w=${w} l=${l} ad=${ad} as=${as} pd=${pd} ps=${ps}

* Drain and source sit symmetric about ground, the drain on a sinh map of the sweep
vsweep sweep 0 0
bd d 0 v = ${spread}*sinh(v(sweep)/${spread})/2
es mirror 0 d 0 -1
vs s mirror 0
vg g 0 0
vb b 0 0

.control
set wr_singlescale
set wr_vecnames
${sweeps}
.endc
.end
