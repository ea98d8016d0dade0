import importlib.util
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from bitrim import model, readings  # noqa: E402
from bitrim.results import ResultError, ac_table, noise_sources, rhigh_sources  # noqa: E402

# The trim bench's stream-path readings and buffer operating points are the model's transistor
# side, so it is loaded as a module and shares this bench's run folder.
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)

RUN, HEADER, NETLIST = BENCH.RUN, BENCH.HEADER, BENCH.NETLIST
VDD, TEMP, RAIL = BENCH.CORNER_VDD, BENCH.CORNER_TEMP, BENCH.RAIL
VREFL, LSB = BENCH.VREFL, BENCH.LSB
MIDDLE = (VREFL + RAIL) / 2
AGREEMENT_CODES = (40, 96, 128, 160, 216)
RAIL_ERRORS = {"high": 0.015, "low": -0.015}
BUFFER_CODES = (24, 64, 128, 192, 232)
HARMONICS = model.CODES - 1

# FILTER
# The ladder is fed through the driver's mean on-resistance and loaded by the OTA and its bias
# in unity gain with 20 pF, at the level of code 128 in the window. The sweep lands on the
# stream period's harmonics, 31.25 kHz apart.
BUFFERED_LADDER = """
vdda vdda 0 {{vdd}}
vin source 0 dc {level:.9f} ac 1
rsource source drv {source_ohm:.6g}
xlad drv lad 0 bitrim_ladder
xbias vdda 0 vbp bitrim_bias
xota vdda 0 vbp lad out out bitrim_ota
cload out 0 20p
"""
FILTER = BUFFERED_LADDER + """.control
ac lin {count} {first:.9g} {last:.9g}
wrdata {table} v(lad) v(out) i(vin)
.endc
"""

# NOISE
# ngspice has no periodic noise analysis, so this is the noise of the same filter and buffer at
# the settled level, integrated up to the ladder's -3 dB frequency.
NOISE = ".option sparse" + BUFFERED_LADDER + """.control
ac dec 50 1 8meg
meas ac band when vdb(lad)=-3.0103 fall=1
noise v(out) vin dec 20 1 $&band 1
setplot noise2
print all
.endc
"""


class BenchError(RuntimeError):
    pass


def run(name, text):
    """Run one block deck at the corner in the run folder and return its log."""
    status, log = BENCH.ngspice(name, [f"BITRIM model block bench {name}", f".include {HEADER}",
                                       f".include {NETLIST}", f".param vdd={VDD}", f".temp {TEMP}", text])
    if status:
        raise BenchError(f"{name}: ngspice exited with {status}, see {name}.log")
    return log


def body(path):
    """A project deck without its title and end lines, its project includes read in, and set to
    this run's vrefl after its own default."""
    lines = BENCH.inline(path).strip().splitlines()[1:]
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return "\n".join([*lines, f".param vrefl={VREFL}"])


def figure(log, name):
    try:
        return readings.reading(log, TEMP, name)
    except readings.ReadingError as error:
        raise BenchError(f"{name}: {error}") from None


def driver():
    """Rise and fall delays and the pull-up and pull-down on-resistances, from the driver's
    own edge bench at this corner."""
    edges = run("driver", body(ROOT / "benches" / "driver_edges.sp"))
    return (figure(edges, "rise_ns") * 1e-9, figure(edges, "fall_ns") * 1e-9,
            figure(edges, "ron_up_ohm"), figure(edges, "ron_down_ohm"))


def filter_response(source_ohm):
    """The ladder's and the OTA's transfer at the stream harmonics, and the ladder's input
    resistance."""
    frequencies = model.harmonics(HARMONICS)
    run("filter", FILTER.format(level=MIDDLE, source_ohm=source_ohm, count=HARMONICS,
                                first=frequencies[0], last=frequencies[-1], table="filter.txt"))
    swept, ladder, output, current = ac_table(RUN / "filter.txt", HARMONICS)
    if not np.allclose(swept, frequencies, rtol=1e-6):
        raise BenchError("the filter sweep missed the stream harmonics")
    # At 4 MHz the first capacitor shorts its node, so the input sees the first resistor alone.
    ladder_ohm = abs(1 / current[HARMONICS // 2]) - source_ohm
    return ladder, output / ladder, ladder_ohm


def chain_ripple_check():
    """The model's worst ripple over codes 32 to 224, and the chain's ripple bench on
    transistors at that code."""
    rise_s, fall_s, up_ohm, down_ohm = driver()
    ladder_transfer, ota_transfer, _ = filter_response((up_ohm + down_ohm) / 2)
    ripple, ripple_code = model.worst_ripple(ladder_transfer * ota_transfer)
    print(f"model_lsb = {ripple:.4f}")
    print(f"code = {ripple_code}")
    print(f"chain_lsb = {chain_ripple_lsb(ripple_code):.4f}")


def main():
    rise_s, fall_s, up_ohm, down_ohm = driver()
    source_ohm = (up_ohm + down_ohm) / 2
    ladder_transfer, ota_transfer, ladder_ohm = filter_response(source_ohm)
    frequencies = model.harmonics(HARMONICS)

    # BUFFER OFFSET AND LADDER DROP
    levels, drops, offsets = [], [], []
    for code in BUFFER_CODES:
        drop, offset = BENCH.buffer(code, 0, VDD, TEMP)
        levels.append(VREFL + LSB * code)
        drops.append(drop)
        offsets.append(offset)

    blocks = model.Blocks(RAIL, rise_s, fall_s, up_ohm, down_ohm, ladder_ohm, levels, drops, offsets,
                          ladder_transfer, ota_transfer, vrefl=VREFL)

    # MODEL
    word, inl, inl_code = model.inl_lsb(blocks)
    three, inl_three, inl_three_code = model.inl_three_lsb(blocks)
    rails = {name: rail_off(blocks, RAIL * (1 + share)) for name, share in RAIL_ERRORS.items()}
    ripple, ripple_code = model.worst_ripple(blocks.transfer)

    # NOISE
    noise_log = run("noise", NOISE.format(level=MIDDLE, source_ohm=source_ohm))
    total, sources = noise_sources(noise_log)
    share = model.noise_share(sources, rhigh_sources(sources))
    ladder_share = model.noise_share(sources, {name for name in rhigh_sources(sources) if name.startswith("n.xlad.")})
    band = figure(noise_log, "band")

    # TRANSISTOR CHAIN
    differences = []
    chain_errors = {}
    for code in AGREEMENT_CODES:
        chain = BENCH.read(code, 0, VDD, TEMP)
        predicted = model.output_v(code, 0, blocks)
        differences.append(((predicted - chain) / LSB, code))
        chain_errors[code] = BENCH.error_lsb(chain, code)
        print(f"chain_{code}_lsb = {chain_errors[code]:.4f}")
        print(f"model_{code}_lsb = {model.error_lsb(code, 0, blocks):.4f}")
    agreement, agreement_code = max(differences, key=lambda item: abs(item[0]))

    # CURVES FOR THE DATASHEET
    codes = list(range(32, 225))
    level, coefficients = model.drive_coefficients(ripple_code, 0, HARMONICS)
    (RUN / "model_curves.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vrefl": VREFL,
        "codes": codes,
        "trim_code": word,
        "error_trimmed_lsb": [model.error_lsb(code, word, blocks) for code in codes],
        "three_words": three,
        "error_three_lsb": model.error_curve(blocks, codes, three),
        "rails": rails,
        "ripple_lsb": [model.ripple_lsb(code, 0, blocks.transfer) for code in codes],
        "ripple_code": ripple_code,
        "harmonics_hz": frequencies.tolist(),
        "output_spectrum_lsb": (2 * np.abs(coefficients * blocks.transfer) * model.CODES).tolist(),
        "ladder_db": (20 * np.log10(np.abs(ladder_transfer))).tolist(),
        "chain": {str(code): (chain_error) for code, chain_error in chain_errors.items()},
    }, indent=1))

    print(f"rise_ns = {rise_s * 1e9:.4f}")
    print(f"fall_ns = {fall_s * 1e9:.4f}")
    print(f"ron_up_ohm = {up_ohm:.1f}")
    print(f"ron_down_ohm = {down_ohm:.1f}")
    print(f"ladder_input_ohm = {ladder_ohm:.4g}")
    print(f"trim_code = {word}")
    # The rows hold magnitudes against a lone maximum, so the sign is printed apart.
    print(f"inl_lsb = {abs(inl):.4f}")
    print(f"inl_signed_lsb = {inl:.4f}")
    print(f"inl_code = {inl_code}")
    print(f"three_trim_code = {three[0]}")
    print(f"fine_code = {three[1]}")
    print(f"gain_code = {three[2]}")
    print(f"inl_three_lsb = {inl_three:.4f}")
    print(f"inl_three_code = {inl_three_code}")
    for name, found in rails.items():
        print(f"rail_{name}_offset_only_lsb = {found['offset_only_lsb']:.4f}")
        print(f"rail_{name}_three_lsb = {found['three_lsb']:.4f}")
    print(f"agreement_lsb = {abs(agreement):.4f}")
    print(f"agreement_signed_lsb = {agreement:.4f}")
    print(f"agreement_code = {agreement_code}")
    print(f"ripple_lsb = {ripple:.4f}")
    print(f"ripple_code = {ripple_code}")
    print(f"noise_band_hz = {band:.4g}")
    print(f"noise_uv = {total * 1e6:.3f}")
    print(f"rhigh_noise_share = {share:.4f}")
    print(f"ladder_noise_share = {ladder_share:.4f}")
    print(f"retried_readings = {len(BENCH.RETRIES)}")


def rail_off(blocks, rail):
    """The part on a rail that is off, trimmed against the nominal line from vrefl to RAIL by the
    offset trim alone and by the three trims: words, worst errors over codes 32 to 224 and the
    error curves, in LSB of the nominal line."""
    codes = range(32, 225)
    line = (VREFL, RAIL)
    off = blocks.on_rail(rail)
    word, offset_only, _ = model.inl_lsb(off, codes, line)
    three, three_lsb, _ = model.inl_three_lsb(off, codes, line)
    return {
        "rail": rail,
        "offset_word": word,
        "three_words": three,
        "offset_only_lsb": offset_only,
        "three_lsb": three_lsb,
        "offset_only_curve_lsb": model.error_curve(off, codes, (word, 0, 0), line),
        "three_curve_lsb": model.error_curve(off, codes, three, line),
    }


def chain_ripple_lsb(code):
    """The chain's own ripple bench on transistors at the model's worst code."""
    deck, count = re.subn(r"(?m)^\.param code=\S+$", f".param code={code}", body(ROOT / "benches" / "ripple.sp"))
    if count != 1:
        raise BenchError("the ripple bench has not one code parameter")
    return figure(run(f"ripple_{code}", deck), "ripple_lsb")


if __name__ == "__main__":
    try:
        chain_ripple_check() if sys.argv[1:] == ["chain-ripple"] else main()
    except (BenchError, ResultError, model.ModelError, model.trim.TrimError) as error:
        sys.exit(f"model: {error}")
