# The loop bench's first signoff run had only the ring in its netlist

Seen: in the first whole signoff run, the loop bench failed at every corner within a minute:
ngspice stopped on "unknown subckt ... txpll_bias" in the ring-per-band deck.

Cause: a command bench gets in $SIGNOFF_NETLIST only the cells named by its `cell` key, and
the configuration named one cell (txpll_ring). The design-time runs of bench/loop.py build
their netlist from every leaf cell in spice/, so they never showed it.

Fix: the loop bench's `cell` lists every leaf cell (signoff/txpll.toml); a design-time
`signoff sim ... loop` run was checked to carry all ten cells and the kit cells they use.
