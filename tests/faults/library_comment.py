# Deliberate test bug: one Liberty comment line is appended to the committed library of clkinv_8,
# so its bytes differ from those the every-point record was made on while its tables stay the same.
# Run by signoff in a copy of the project; never part of the product.
from pathlib import Path

with Path("liberty/tt/sky130_fd_sc_hd__clkinv_8.lib").open("a") as library:
    library.write("/* deliberate test damage */\n")
