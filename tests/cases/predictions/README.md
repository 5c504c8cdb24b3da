# Hand-written inputs of the predictions check

A small predictions.csv, the values.csv of a sign-off run, a pending file, an empty list of misses
and a configuration with three benches. The tests copy this folder into a temporary one, change
one file at a time, and write the write_time run log at ss and -40 C there themselves.
