from types import SimpleNamespace

import numpy as np

THERMAL = 0.0257   # V
VDD = 1.8          # V


def threshold_voltage(vbs, l):
    """Threshold in the nfet sense (V), with body effect and roll-off."""
    return 0.42 + 0.08 * np.exp(-l / 0.25) + 0.35 * (np.sqrt(0.9 - vbs) - np.sqrt(0.9))


def channel_current(vgs, vds, vbs, w, l):
    """A smooth long-channel current in the nfet sense (A), with body effect, roll-off and saturation."""
    vth = threshold_voltage(vbs, l)
    slope = 1.35
    pinch = (vgs - vth) / slope
    ln_forward = np.logaddexp(0.0, pinch / (2 * THERMAL)) ** 2
    ln_reverse = np.logaddexp(0.0, (pinch - vds) / (2 * THERMAL)) ** 2
    overdrive = THERMAL * np.logaddexp(0.0, (vgs - vth) / THERMAL)
    mobility = 1.0 / (1.0 + 0.6 * overdrive + 0.25 * overdrive / l)
    return 2 * slope * THERMAL ** 2 * 240e-6 * (w / l) * (ln_forward - ln_reverse) * mobility * (1 + 0.04 * vds / l ** 0.5)


def moved_onto(axis, value):
    """The axis with its inner point nearest to value moved onto it, so both ends stay."""
    axis = axis.copy()
    inner = np.arange(1, len(axis) - 1)
    axis[inner[np.argmin(np.abs(axis[inner] - value))]] = value
    return axis


def sweep(polarity=1, lengths=(0.15, 0.18, 0.25, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0),
          widths=(0.42, 0.65, 1.0, 1.68, 3.0, 5.0, 7.0), vbs_count=6, vgs_count=24, vds_count=18,
          device="sky130_fd_pr__nfet_01v8"):
    """A sweep in the layout of load_sweep, from the synthetic current, in the device's own sign.

    Vbs = 0, Vgs = 0 and Vds = VDD are on the axes, where the fit takes its loss floor.
    """
    top = 2.3
    vbs = moved_onto(np.linspace(-top, 0.5, vbs_count), 0.0)
    vgs = moved_onto(np.linspace(-top, top, vgs_count), 0.0)
    vds = moved_onto(top * np.linspace(0.0, 1.0, vds_count) ** 1.5, VDD)
    l, w, b, g, d = np.meshgrid(lengths, widths, vbs, vgs, vds, indexing="ij")
    ids = channel_current(g, d, b, w, l)

    # Held-out midpoints, one new geometry and the extended box
    rng = np.random.default_rng(3)
    mid_g = (vgs[1:] + vgs[:-1]) / 2
    mid_d = (vds[1:] + vds[:-1]) / 2
    rows = []
    for length, width, region in ((0.15, 0.65, "midpoint"), (1.0, 1.0, "midpoint"), (0.22, 0.8, "geometry")):
        gg, dd = np.meshgrid(mid_g, mid_d, indexing="ij")
        bb = rng.choice(vbs, gg.shape)
        rows.append((np.full(gg.size, length), np.full(gg.size, width), bb.ravel(), gg.ravel(), dd.ravel(), region))
    count = 200
    rows.append((np.full(count, 0.15), np.full(count, 1.0), rng.uniform(-top, 0.5, count),
                 rng.uniform(-top, top, count), rng.uniform(VDD, top, count), "extended"))
    held = {name: np.concatenate([r[k] for r in rows]) for k, name in enumerate(("l", "w", "vbs", "vgs", "vds"))}
    held["region"] = np.concatenate([np.full(len(r[0]), r[5]) for r in rows])
    held["ids"] = channel_current(held["vgs"], held["vds"], held["vbs"], held["w"], held["l"])
    held["vth"] = threshold_voltage(held["vbs"], held["l"])

    # vth stays in the nfet sense, as BSIM4 prints it for either device
    for name in ("vbs", "vgs", "vds", "ids"):
        held[name] = polarity * held[name]
    axes = {"l": np.array(lengths), "w": np.array(widths), "vbs": polarity * vbs, "vgs": polarity * vgs,
            "vds": polarity * vds}
    return SimpleNamespace(device=device, corner="tt", temp=25.0, vdd=VDD, polarity=polarity,
                           deck_hash="synthetic", ngspice_version="none", junction_max=0.0,
                           axes=axes, ids=polarity * ids, heldout=held)
