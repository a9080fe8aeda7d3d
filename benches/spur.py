#!/usr/bin/env python3
# =============================================================================
# spur.py   Reference spur of the PFD, pump and filter in lock
# =============================================================================

import sys

from caudal import measure, pll, spice, spur, startup

FIRST_REF = 40e-9
# The run is lengthened once when its last two groups of REF cycles disagree.
RUN_CYCLES = (24, 48)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def held_in_lock(corner, folder, vlock, kvco, band, code, ref_delay):
    """Ripple fundamental (V) from runs started in lock with no phase error."""
    for count, cycles in enumerate(RUN_CYCLES, 1):
        stop = FIRST_REF + cycles * pll.REF_PERIOD + 2e-9
        wave = f"spur{count}.txt"
        deck = pll.settle_deck(corner, vlock, kvco, band, code, startup.RATIO, FIRST_REF, 0.0, stop,
                               ref_delay=ref_delay, wave=wave)
        spice.run(deck, folder, f"spur{count}", minutes=30, outputs=[wave])
        references, (time, vctrl) = spur.read_run(folder / wave, corner.vdd)
        try:
            amplitude, first, second = spur.settled_ripple(time, vctrl, references, 1 / pll.REF_PERIOD)
        except measure.MeasureError as error:
            if cycles == RUN_CYCLES[-1]:
                raise
            print(f"spur.py: {cycles} cycles: {error}", file=sys.stderr)
            continue
        figure("spur_cycles", cycles)
        figure("ripple_early_uv", first * 1e6)
        figure("ripple_late_uv", second * 1e6)
        return amplitude


def main():
    corner = spice.Corner()
    folder = corner.folder
    spice.standard_cells(["sky130_fd_sc_hd__buf_1"], folder)

    # band and gain at lock on ring points
    band, seen = startup.find_band(corner, folder)
    for code, found in sorted(seen.items()):
        figure(f"band{code}_search_mhz", found / 1e6)
    _, two_point, found = startup.two_point_gain(corner, folder, band)
    vlock, kvco, _ = startup.one_ring_lock(corner, folder, band, found)
    code = startup.gain_code(two_point)
    figure("band_code", band)
    figure("vlock_v", vlock)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("gain_code", code)

    # transistor PFD, pump and filter around the fitted oscillator
    ref_delay = pll.reference_delay(corner, folder, vlock, kvco, band, code, startup.RATIO)
    amplitude = held_in_lock(corner, folder, vlock, kvco, band, code, ref_delay)
    figure("ripple_uv", amplitude * 1e6)
    figure("ref_spur_dbc", spur.spur_dbc(kvco, amplitude, 1 / pll.REF_PERIOD))
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"spur.py: {error}", file=sys.stderr)
        figure("cpu_minutes", spice.cpu_minutes())
        raise SystemExit(1)
