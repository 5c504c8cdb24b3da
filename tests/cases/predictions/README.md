# Hand-written inputs of the predictions check

A small predictions.csv, the values.csv and report.json of a sign-off run, a pending file, an empty
list of misses and a configuration with the cell and three benches. The tests copy this folder into
a temporary one, change one file at a time, and write the write_time run log at ss and -40 C there
themselves.

Every line of predictions.csv names the schematic `build/netlist/rsp14t.spice` and the extraction
`build/extracted/rsp14t.spice` with a sha256. The extraction's hash is that of
`signoff/rsp14t/netlists/rsp14t.spice`, a short stand-in for the run's own extracted cell. The
schematic's hash is the one that report.json lists for `build/netlist/rsp14t.spice`. It is the
sha256 of a one-line stand-in text that the case does not hold, because the check reads only the
hash.
