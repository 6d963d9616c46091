* Generator of the wrdata files in this folder (run here: ngspice -b wrdata_forms.spice):
* an RC step written in the four forms ngspice's wrdata has.
*   pairs_names.txt   scale/value pair per vector, names on the first line
*   pairs.txt         scale/value pair per vector, no names
*   single_names.txt  one scale column (set wr_singlescale), names on the first line
*   single.txt        one scale column, no names
v1 a 0 pulse(0 1 0.1n 0.1n 0.1n 1n 2n)
r1 a b 1k
c1 b 0 0.2p
.control
set num_threads=1
tran 0.1n 1n 0 0.1n
set wr_vecnames
wrdata pairs_names.txt v(a) v(b)
unset wr_vecnames
wrdata pairs.txt v(a) v(b)
set wr_singlescale
set wr_vecnames
wrdata single_names.txt v(a) v(b)
unset wr_vecnames
wrdata single.txt v(a) v(b)
.endc
.end
