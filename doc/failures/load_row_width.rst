Open load rails after the loads were narrowed
=============================================

When the PMOS loads went from 32 to 16 fingers an instance, the kit's KLayout LVS deck found the drawn core unlike its schematic. The extracted netlist held the load sources and the NWell on nets of their own, apart from VDD.

Cause
  The layout script drew each load row's Metal2 rails only over the stubs that reach them, and the VDD trunks stand at 60 um either side of the axis. The narrower rows ended near 58 um, so the trunk vias landed beside the rails and the NWell ties, and VDD reached neither.

Fix
  Each load row now carries its VDD rail out to both trunks and its IFC rails to their trunks, and the NWell and its tie strips span the trunks whatever the row width. The core then matched its schematic in the kit's LVS deck and passed the kit's DRC deck with both load widths.
