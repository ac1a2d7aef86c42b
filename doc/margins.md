# Margins at the crossings and with doubled wire loads

## 1. Runs

Nothing analog is drawn on ASAP7, so every row is also run with every wire load
doubled (wire_scale = 2) in place of layout parasitics. The crossings of the
specification's ranges that the three locked corners leave out are run once,
outside CI: slow-cold, fast-hot at the low supply, and passives against
transistors. `make margins` and `make crossings` run every bench through
`signoff sim` and write sections 2 and 3 from its values. Figures come from the
schematic, and the model bench's rows from the phase-domain model on blocks
measured at that run.

## 2. Doubled wire loads

<!-- wire loads: begin -->
Not run yet on this tree.
<!-- wire loads: end -->

## 3. Crossings

<!-- crossings: begin -->
Not run yet on this tree.
<!-- crossings: end -->
