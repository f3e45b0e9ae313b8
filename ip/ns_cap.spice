* ns_cap: filter capacitor

.subckt ns_cap top bottom

* sixteen 2.5 pF units
* Separate instances, not m=, so each unit draws its own mismatch and the layout can
* place them as an array around the core.
xc0 top bottom cap_cmim w=40.75u l=40.75u
xc1 top bottom cap_cmim w=40.75u l=40.75u
xc2 top bottom cap_cmim w=40.75u l=40.75u
xc3 top bottom cap_cmim w=40.75u l=40.75u
xc4 top bottom cap_cmim w=40.75u l=40.75u
xc5 top bottom cap_cmim w=40.75u l=40.75u
xc6 top bottom cap_cmim w=40.75u l=40.75u
xc7 top bottom cap_cmim w=40.75u l=40.75u
xc8 top bottom cap_cmim w=40.75u l=40.75u
xc9 top bottom cap_cmim w=40.75u l=40.75u
xc10 top bottom cap_cmim w=40.75u l=40.75u
xc11 top bottom cap_cmim w=40.75u l=40.75u
xc12 top bottom cap_cmim w=40.75u l=40.75u
xc13 top bottom cap_cmim w=40.75u l=40.75u
xc14 top bottom cap_cmim w=40.75u l=40.75u
xc15 top bottom cap_cmim w=40.75u l=40.75u

* estimated wire load of the array
xwire top bottom cparasitic c=150f

.ends ns_cap
