# SRO bias masters must follow the SRO's starving devices

The bias cell's SRO masters mirror the starving devices of the SRO one to one. A loop run made after the SRO's
starving devices had changed from 1.2u/2u to 0.3u/1u, with the bias cell still carrying the old masters, ran both
SROs at about half their currents: g fell, and at a step to -90% the loop could not reach the code it needed, lost
lock and slipped 18 times (bench `loop`, typical, schematic). The masters are now 0.3u/1u (n) and 0.6u/1u (p) at
2.0, 5.1, 1.8 and 4.75 uA, and any change to the SRO's starving devices must be made in the bias cell too.
