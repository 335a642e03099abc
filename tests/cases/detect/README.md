# Detect edge-count cases

Each folder holds a waveform in the form that ngspice's wrdata writes for v(detect) and v(cal_done), and the bench's pulse settings. The folders are written by generate.py, so change that script and run it again rather than editing them. The expected counts are in tests/test_detect_edges.py.
