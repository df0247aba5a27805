# Switch between the rail and the fH starving device

Moving the fH - fL switch of the first `sro` between the rail and the source of the fH starving device left the
drain fixed on the core's source node, but fL rose from 19 to 36 MHz with sw held low (scratch static bench,
typical, schematic). The likely cause is that a MOS device is symmetric. With its source floating, the off branch charges the floating node
from the core's source node while the stage rests at the rail, and returns that charge in the next transition, so it
keeps starving the ring at a rate set by the ring itself. That topology was dropped.
