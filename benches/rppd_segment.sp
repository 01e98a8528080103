rppd segment of lub::resarray at its default size, tt, 27 C
* Run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2.

.lib cornerRES.lib res_typ
.temp 27

* one segment at the divider's current
I1 0 seg dc 4u
XS seg 0 0 rppd w=1u l=54.5u b=0

* the 16-segment divider across 0.9 V
VOUT hi 0 dc 0.9
XR1 0 n1 0 rppd w=1u l=54.5u b=0
XR2 n1 n2 0 rppd w=1u l=54.5u b=0
XR3 n2 n3 0 rppd w=1u l=54.5u b=0
XR4 n3 n4 0 rppd w=1u l=54.5u b=0
XR5 n4 n5 0 rppd w=1u l=54.5u b=0
XR6 n5 n6 0 rppd w=1u l=54.5u b=0
XR7 n6 n7 0 rppd w=1u l=54.5u b=0
XR8 n7 n8 0 rppd w=1u l=54.5u b=0
XR9 n8 n9 0 rppd w=1u l=54.5u b=0
XR10 n9 n10 0 rppd w=1u l=54.5u b=0
XR11 n10 n11 0 rppd w=1u l=54.5u b=0
XR12 n11 n12 0 rppd w=1u l=54.5u b=0
XR13 n12 n13 0 rppd w=1u l=54.5u b=0
XR14 n13 n14 0 rppd w=1u l=54.5u b=0
XR15 n14 n15 0 rppd w=1u l=54.5u b=0
XR16 n15 hi 0 rppd w=1u l=54.5u b=0

.control
set num_threads=1
op
let r_segment = v(seg) / 4e-6
let r_total = -0.9 / i(VOUT)
echo "r_segment = $&r_segment"
echo "r_total = $&r_total"
echo "v_tap10 = $&v(n10)"
.endc
.end
