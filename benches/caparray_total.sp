Total capacitance of the lub::caparray c_cap view, tt, 27 C
* Run from a folder holding the kit's .spiceinit and the view as
* caparray.spice, with PDK=ihp-sg13g2.

.lib cornerCAP.lib cap_typ
.include caparray.spice
.temp 27

VT top 0 dc 0 ac 1
XC top 0 0 c_cap

.control
set num_threads=1
ac lin 1 1k 1k
* A capacitor draws a current that leads the voltage, so the source's
* own current is -j w C.
let c_total_ff = -imag(i(VT)) / (2 * pi * 1e3) * 1e15
echo "c_total_ff = $&c_total_ff"
.endc
.end
