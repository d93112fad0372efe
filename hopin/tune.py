"""Tuning bias for block benches: the bias cell and the DAC at one kept value."""

# holds an unused bias output the way its own load would
HOLD = """.subckt tune_hold pin vdd
xd pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends tune_hold"""


def band_pins(band):
    """Rails for bc1 to bc3: a capacitor group is connected in the bands below its number."""
    return " ".join("vdd" if band < group else "vss" for group in (1, 2, 3))


def code_pins(code, half):
    """Rails for the DAC's code, complement and half-step pins."""
    pins = []
    for bit in range(6):
        level = (code >> bit) & 1
        pins += ["vdd" if level else "vss", "vss" if level else "vdd"]
    pins += ["vdd" if half else "vss", "vss" if half else "vdd"]
    return " ".join(pins)


def tune_bias(tag, code, half, itune, ib_core, ib_cmfb):
    """Bias cell and DAC for one block copy, the DAC at code[5:0] and the half step."""
    if not 0 <= code < 64 or half not in (0, 1):
        raise ValueError(f"no DAC setting {code} with half step {half}")
    spare = " ".join(f"{name}_{tag}" for name in ("ib_buf", "ib_tap", "ib_lima", "ib_limb"))
    lines = [
        f"xbias_{tag} vdd vss vcm_{tag} ib_dac_{tag} {ib_core} {ib_cmfb} {spare} vdd vss bias",
        f"xdac_{tag} ib_dac_{tag} {code_pins(code, half)} {itune} vdd vss dac",
    ]
    lines += [f"xhold_{name}_{tag} {name}_{tag} vdd tune_hold"
              for name in ("ib_buf", "ib_tap", "ib_lima", "ib_limb")]
    return "\n".join(lines)
