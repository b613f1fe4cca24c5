# Periphery cells taken from the kit's SRAM library

The first DRC of the stacked periphery in KLayout reported over two hundred errors at places
where our cells have no shapes. Magic's search path in the kit holds
`libs.ref/sky130_sram_macros/mag`, which has cells named `sense_amp` and `write_driver`.
`load sense_amp` read the kit's cell instead of making a new one, and `gds write` then copied
the kit's own GDS for it. KLayout passed the cells alone because it was checking the kit's
layout, not ours.

The layout procs now make each cell in memory with `cellname create` before they load it.
No other leaf name (bitcell, refcell, precharge, mim_loads) is found on the search path.
