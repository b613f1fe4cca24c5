# Uneven steps at ss

At ss (-40 C, 1.62 V) one step was 12.4 % of VDD and the next two about 1 %. The MIM load
switch was built of standard-threshold devices, and with the bitline between 0.8 and 1.0 V
neither half conducted well (up to 4.3 Mohm). The bitline came loose from CT, stepped on its
own small capacitance, and then shared charge back.

The switch pair is now nfet_01v8_lvt W 2 L 0.15 and pfet_01v8_lvt W 2 L 0.35, at most 12 kohm
across the range. The ss steps are 4.0 to 5.0 %. The lvt PMOS leaks about 1.7 uA at ff and
125 C when the bitline is far from CT, which happens only in writes; in standby BL and CT are
both at VDD.
