# Deliberate test bug: swaps two pin labels in a built GDS so that the layout's
# ports no longer match the schematic. Run only on a copy of the project.
import sys

import klayout.db as db

path, cell_name, first, second = sys.argv[1:5]
layout = db.Layout()
layout.read(path)
cell = layout.cell(cell_name)
swapped = 0
for index in layout.layer_indexes():
    for shape in cell.shapes(index).each():
        if shape.is_text() and shape.text_string in (first, second):
            shape.text_string = second if shape.text_string == first else first
            swapped += 1
if swapped < 2:
    sys.exit(f"found {swapped} of the labels {first} and {second} in {cell_name}")
layout.write(path)
