# Hand-written inputs of the comparator's predictions check

A predictions.csv with one line of each comparator row at tt and 27 C, the values.csv and
report.json of a sign-off run of the comparator, a pending file, an empty list of misses and a
configuration with the comparator's schematic and its decision and offset benches.

Every line of predictions.csv names the schematic `build/netlist/strongarm.spice` with a sha256 and
no extraction, as the comparator has no layout. The hash is the sha256 of the one-line text
`stand-in for the comparator schematic`, which report.json lists for the same schematic, so the
two agree. The case holds no such file, because the check reads only the hash. The bench hashes in
report.json are those of similar one-line stand-ins and are not read.

The decides_mismatch row gives one value for each of its 40 samples (`tt temp=27 sample 7`). The
tests write those 40 lines into their copy of values.csv, each at 1.0 unless a test sets another.
