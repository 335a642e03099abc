#!/usr/bin/env python3
"""Detect bench: the channel's own input noise at this corner, the seeded source that puts that
much at the comparator, then the detect run with it, and its edges counted."""

import sys

import detect_edges
import spice


def main():
    try:
        header, netlist, folder, vdd = spice.corner()
        noise = spice.input_noise(header, netlist, vdd, folder)
        target, sigma, measured = spice.injected_noise(header, netlist, vdd, folder, noise)
        body = spice.bench_body("benches/detect.sp", vdd, noise_rms=f"{sigma:.4g}")
        log = spice.run(spice.deck("detect", header, netlist, body), folder, "detect")
        settings = detect_edges.read_settings(folder / "pulses.txt")
        figures = detect_edges.count(*detect_edges.read_waves(folder / "detect.txt"), settings)
    except (spice.BadRecord, detect_edges.BadRecord, OSError) as error:
        print(f"detect: {error}", file=sys.stderr)
        return 1

    found = spice.values(log)
    spice.print_noise(noise, target, sigma, measured)
    for name in ("idd_rgc_ma", "idd_gain_ma", "idd_limiter_ma", "idd_aux_ma", "idd_ma",
                 "bias_error_pct", "dac_error_pct", "iref_error_pct", "code", "half",
                 "dark_comparator_rms_mv"):
        if name not in found:
            print(f"detect: the run printed no {name}", file=sys.stderr)
            return 1
        print(f"{name} = {found[name]:.6g}")
    detect_edges.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
