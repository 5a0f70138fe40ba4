import copy
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import simulated
import built
from enlat import bit, build, kit_comparison, rules, spice, word

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = {"tt": ("tt", 1.2, 25), "ss": ("ss", 1.08, 125)}
E_WRITE_LIMIT = 15.0        # fJ at tt
SETUP_GROWTH = 1.10         # CLK-to-Q growth that still counts as a full write
PSD_J_LIMIT = 0.62          # um, widest NMOS that signoff's abutment check passed


def needs_cells():
    missing = [name for name in ("enlat_bit", "enlat_pgen")
               if not (EXTRACTED / f"{name}.spice").is_file()]
    if missing:
        pytest.fail(f"build/extracted lacks {', '.join(missing)}: run make extract first")


def header(corner):
    process, vdd, temp = CORNERS[corner]
    return [f"review of the word at {corner}", f".lib cornerMOSlv.lib mos_{process}",
            f".include {EXTRACTED / 'enlat_bit.spice'}", f".include {EXTRACTED / 'enlat_pgen.spice'}",
            f".temp {temp}", f".param vdd={vdd}"], vdd


# PLANTED FAULT

def test_generator_never_pulses_patch_applies():
    assert shutil.which("patch"), "no patch on PATH, which signoff's faults check needs too"
    result = subprocess.run(["patch", "--dry-run", "--batch", "-p1", "-i",
                             "tests/faults/generator_never_pulses.patch"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# WRITE ENERGY WITH THE CLOCK PIN

@pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason=("W2: with CLK and WE driven through kit buffers, the word takes 15.46 fJ a bit and cycle at tt, "
            "0.95 fJ of it for the generator's CLK pin (signoff run of the word bench); pending row "
            "enlat:spec:e_write"))
def test_write_energy_with_the_clock_pin_charge_at_tt():
    folder = built.word_run("tt", "word_1ghz.txt")
    waves = word.read_waves(folder / "word_1ghz.txt", word.WAVES["word_1ghz.txt"])
    edges, period = word.clock_edges(waves, 1.2)
    start, stop = word.window(edges, period)
    per_bit = word.BITS * word.CYCLES
    e_word = word.supply_energy(waves, "i(vword)", 1.2, start, stop) / per_bit

    # what the CLK pin costs its buffer's supply, beyond the buffer's unloaded twin
    e_clk = word.pin_energy(waves, "clk", 1.2, start, stop) / per_bit
    total = (e_word + e_clk) * 1e15
    assert total <= E_WRITE_LIMIT, (f"e_write {e_word * 1e15:.2f} fJ + CLK pin {e_clk * 1e15:.2f} fJ "
                                    f"= {total:.2f} fJ a bit and cycle")


# WE SETUP AT SS

def lead_runs(folder):
    """WE 400 ps and 200 ps ahead of CLK at ss in a word of our own, a second simulation; returns the log."""
    lines, vdd = header("ss")
    wire = [".param m3_sheet=0.088 m3_width=0.2 m3_cap=0.183f",
            ".subckt m3_wire a b span=4.8", "r1 a b {m3_sheet*span/m3_width}",
            "c1 a 0 {m3_cap*span/2}", "c2 b 0 {m3_cap*span/2}", ".ends m3_wire",
            "xwp0 pg p0 m3_wire span=5.4", "xwn0 png pn0 m3_wire span=5.4"]
    wire += [f"xwp{k} p{k - 1} p{k} m3_wire\nxwn{k} pn{k - 1} pn{k} m3_wire" for k in range(1, 8)]
    bits = [f"xbit{k} dn p{k} pn{k} q{k} vdd_word 0 enlat_bit\ncq{k} q{k} 0 2f" for k in range(8)]

    # one CLK edge at 1 ns, WE rising lead before it, every bit written from 0 to 1
    circuit = [".param lead=400p", "vword vdd_word 0 {vdd}",
               "vclk clk 0 pulse(0 {vdd} 985p 30p 30p 470p 1n)",
               "vwe we 0 pwl(0 0 {1n-lead-15p} 0 {1n-lead+15p} {vdd})", "vdn dn 0 0",
               "xgen clk we pg png vdd_word 0 enlat_pgen",
               ".ic " + " ".join(f"v(q{k})=0" for k in range(8))]
    control = [".control", "foreach lead 400p 200p", "  alterparam lead = $lead", "  reset",
               "  tran 2p 1.9n", f"  meas tran tq when v(q7)={vdd / 2} rise=1",
               "  echo \"RESULT $lead $&tq\"", "  destroy all", "end", ".endc", ".end", ""]
    return spice.run(spice.prepare(folder), "\n".join(lines + wire + bits + circuit + control))


@pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason=("W3: WE 200 ps ahead of CLK at ss, more than the 190 ps from WE to en, gives CLK to Q of "
            "256 ps against 197 ps; the word bench now measures the WE setup, 239 ps at ss and 146 ps at tt, "
            "within the rows we_setup_ss and we_setup, so the case stands as a property of the generator"))
def test_we_settled_200ps_before_clk_writes_fully_at_ss():
    needs_cells()
    found = [line.split()[1:] for line in simulated.result(lead_runs).splitlines() if line.startswith("RESULT")]
    delays = {lead: (spice.number(value) - 1e-9) * 1e12 for lead, value in found}
    early, late = delays["400p"], delays["200p"]
    assert late <= SETUP_GROWTH * early, (f"CLK to Q of bit 7 {late:.1f} ps with WE 200 ps ahead, "
                                          f"{early:.1f} ps with WE 400 ps ahead")


# KIT COMPARISON

def test_kit_comparison_area_per_bit_matches_the_lef():
    report = (ROOT / "runs" / "kit_comparison" / "report.txt").read_text()
    quoted = float(re.search(r"^enlat_bit area_um2 ([\d.]+)", report, re.M).group(1))
    measured = kit_comparison.areas(project=ROOT / "lef")["enlat_bit"]["area_um2"]
    assert quoted == pytest.approx(measured, abs=0.01), (quoted, measured)


# NMOS ROOM OF THE BIT

def test_bit_nmos_room_stops_where_abutment_fails():
    start = build.load_sizes(ROOT / "sizes" / "start.toml")
    accepted = []
    for key in ("wn_write", "wn_keep", "wn_inv"):
        sizes = copy.deepcopy(start)
        sizes["bit"][key] = round(PSD_J_LIMIT + rules.GRID / 1000, 3)
        try:
            bit.widths(sizes)
        except rules.SizeError:
            continue
        accepted.append(key)
    assert not accepted, f"accepted at {PSD_J_LIMIT * 1000 + rules.GRID:g} nm: {', '.join(accepted)}"
