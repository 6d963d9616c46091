# Inputs of tests/test_measure.py

- `pairs_names.txt`, `pairs.txt`, `single_names.txt`, `single.txt`: written by ngspice
  from `wrdata_forms.spice` (run `ngspice -b wrdata_forms.spice` here); the four layouts
  of `wrdata`.
- `garbled.txt`: the first five rows of `pairs_names.txt` and a hand-written row whose
  last field is not a number.
- `wrongcols.txt`: the first five rows of `pairs_names.txt` and a hand-written row with
  three columns instead of four.
