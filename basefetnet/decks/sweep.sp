* basefetnet sweep format ${format} of ${device} at ${corner}
${models}
.temp ${temp}

* BIAS
vgi gi 0 0
vdi di 0 0
vb b 0 0
bg g 0 v = pwl(v(gi), ${gate_table})
bd d 0 v = pwl(v(di), ${drain_table})

* TRANSISTORS
${transistors}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
${saves}

* TRAINING GRID
foreach vbs ${train_body}
  alter vb dc=$$vbs
  dc vdi 0 ${drain_last} 1 vgi 0 ${gate_last} 1
  wrdata train.txt ${train_vectors}
end

* HELD-OUT GRID
foreach vbs ${heldout_body}
  alter vb dc=$$vbs
  dc vdi ${mid_drain_first} ${mid_drain_last} 1 vgi ${mid_gate_first} ${mid_gate_last} 1
  wrdata heldout.txt ${heldout_vectors}
end

* TERMINAL CURRENT CHECK
${checks}
.endc
.end
