# bias_loop stopped once the bias was extracted

With the drawn bias in signoff/slosar.toml, every bias_loop run stopped with 'unknown subckt: bias_core' (clean-clone CI run on commit 5bdb42f). The bench cuts the loop between the cell's two halves, bias_core and bias_outputs, which the schematic of the cell supplied beside bias. The extracted cell is one flat netlist, so neither half was there, and a flat netlist offers nothing to cut.

The bench now includes circuits/bias.sp itself. signoff takes the bench's own definition of a listed cell out of the deck, so the include supplies only the two halves and the extracted bias stays the intact copy beside them, whose operating point the bench compares with the cut copy's. The loop gain is therefore that of the schematic, as it was before the bias was drawn, and signoff/pending says so.
