# Static search case

comparator.sp stands an ideal comparator with a known offset in for the channel, with the bench's code, half and quarter sources, and runs benches/search.ctl, worse.ctl and least.ctl on it. The test fills in ROOT, OFFSET_UA, FIRST and SECOND before running it.
