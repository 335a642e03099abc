# Results-table case

values.csv has the form of a signoff run's spec/values.csv, with a detect row missed at ss_hot, a threshold row missed at ff_cold, mismatch samples and a row run at two ramps. limits.toml holds the rows' limits. garbled.csv has a value that is not a number. corners.csv has mismatch samples at two corners and a row at a corner of another name, for a table with chosen corners.
