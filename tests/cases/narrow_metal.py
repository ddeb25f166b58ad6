# Metal1 wire under M1.a

import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("narrow")
top.shapes(layout.layer(8, 0)).insert(pya.DBox(0, 0, 5, 0.1))
layout.write(out)
