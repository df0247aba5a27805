import pya

# magic writes rppd without its EXTBlock (111/0), which the kit needs to see a resistor
layout = pya.Layout()
layout.read(gds)
poly = [layout.layer(5, 0), layout.layer(52, 0)]
block = layout.layer(111, 0)
grow = round(0.18 / layout.dbu)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = pya.Region()
        for layer in poly:
            region += pya.Region(cell.shapes(layer))
        cell.shapes(block).insert(region.merged().sized(grow).merged())
layout.write(gds)
