import argparse
import json
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from igloo.measure import MeasureError
from igloo.report import list_table, values

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/igloo_drive.toml"
TOP = "spice/igloo_drive.spice"
POINTS = {"tt": ("tt", 1.5, 27), "ss": ("ss", 1.35, 85), "ff": ("ff", 1.65, -40)}
STRESS_VDD = 1.65
STRESS_TEMPS = {"tt": (-40, 85), "ss": (85,), "ff": (-40,)}
FULL_DRIVE = {"hp": 3.0, "lp": -5.0}
COARSE_DBM = (-16.0, -12.0, -8.0)
EXTENSIONS = 2
BACK_OFF_DB = 6.0
SAVING_PCT = 15.0
LP_BOUNDS = {"pout_lp": ("min", 8.0), "pae_lp": ("min", 12.0), "gain_lp": ("min", 14.0), "flat_lp": ("max", 3.0),
             "vpeak_1v8": ("max", 1.95), "vpeak_5v0": ("max", 5.0)}
HP_BOUNDS = {"pout_hp": ("min", 14.0), "pae_hp": ("min", 22.0), "gain_hp": ("min", 14.0), "flat_hp": ("max", 3.0)}
UNITS = {"pout_lp": "dBm", "pae_lp": "%", "gain_lp": "dB", "flat_lp": "dB", "vpeak_1v8": "V", "vpeak_5v0": "V",
         "pout_hp": "dBm", "pae_hp": "%", "gain_hp": "dB", "flat_hp": "dB"}
DRIVER_UNITS = 70
DRIVER_DB_PER_PCT = 0.05
DRIVER_CUT_MOST = 0.5

SUPPLY_ROWS = """
[[spec]]
name = "psupply_hp"
about = "Supply power into the vdd pin, high-power mode"
figure = "drive_hp.psupply_mw"
unit = "mW"
stretch = true

[[spec]]
name = "psupply_lp"
about = "Supply power into the vdd pin, low-power mode"
figure = "drive_lp.psupply_mw"
unit = "mW"
stretch = true
"""


# textual edits of a copy

def replace(folder, path, old, new, count=1):
    target = folder / path
    text = target.read_text()
    found = text.count(old)
    if found != count:
        raise MeasureError(f"{path}: {found} copies of {old.splitlines()[0][:60]!r}, expected {count}")
    target.write_text(text.replace(old, new))


def fet(name, drain, gate, source, model, width, length, units):
    body = "vdd" if model.startswith("pfet") else "vss"
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L={length} W={width} nf=1 ad='W * 0.145' "
            f"as='W * 0.145' pd='W + 0.29' ps='W + 0.29' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 "
            f"mult={units} m={units}")


def mim(name, top, bottom, side):
    return f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mf=1"


def bias(name, node, level):
    return f"{name} {node} {level} vss sky130_fd_pr__res_high_po w=0.69 l=38"


def quiet_gate(name, gate, drive):
    return "\n".join([f"{name}_feed {gate} {drive} vss sky130_fd_pr__res_high_po w=0.69 l=4",
                      mim(f"{name}_bypass", gate, "vss", 50)])


ENABLE = "xenable en mode en_b aux_off vb_drv vb_main vb_aux vdd vss igd_enable"
CORE = "xcore gp gn ct_main outp outn vb_main vb_aux ib_main vdd vss igd_core"
TUNE = "xtune_out rf_out vss sky130_fd_pr__cap_mim_m3_1 w=27.45 l=27.45 mf=1\n"
OUTPUT = "xoutput t3_p t3_ct t3_n rf_out vss igd_output"

# switch drive, buffered for the large switch gates
SWITCH_DRIVE = "\n".join([
    "", "* switch drive from the mode logic",
    fet("xhp_on_p", "hp_on", "aux_off", "vdd", "pfet_01v8", 4, 0.15, 2),
    fet("xhp_on_n", "hp_on", "aux_off", "vss", "nfet_01v8", 4, 0.15, 1),
    fet("xlp_gate_p", "lp_gate", "hp_on", "vdd", "pfet_01v8", 8, 0.15, 6),
    fet("xlp_gate_n", "lp_gate", "hp_on", "vss", "nfet_01v8", 8, 0.15, 3),
    fet("xhp_gate_p", "hp_gate", "lp_gate", "vdd", "pfet_01v8", 8, 0.15, 6),
    fet("xhp_gate_n", "hp_gate", "lp_gate", "vss", "nfet_01v8", 8, 0.15, 3)])


def switch_drive(folder):
    replace(folder, TOP, ENABLE, ENABLE + SWITCH_DRIVE)


# option b: rf_out's shunt switched out and a drain tuning switched in for low power
def load_switch_network(drain_side):
    return "\n".join([
        "* switched output load",
        "* An open switch's node rests at vdd through its resistor, so that the output swing does not",
        "* forward-bias its drain junction. The shunt switch's gate is held at RF ground by its own MIM",
        "* behind 2 kOhm, because its gate-drain capacitance otherwise lifts the buffer's output past",
        "* what a 1.8 V device takes.",
        ".subckt igd_load_switch t3_p t3_n rf_out hp_gate lp_gate vss",
        mim("xout_cap", "rf_out", "out_switch", 26),
        fet("xout_switch", "out_switch", "out_gate", "vss", "nfet_g5v0d10v5", 5, 0.5, 800),
        quiet_gate("xout_gate", "out_gate", "hp_gate"),
        bias("xout_bias", "out_switch", "lp_gate"),
        mim("xdrain_cap_p", "t3_p", "drain_a", drain_side),
        mim("xdrain_cap_n", "t3_n", "drain_b", drain_side),
        fet("xdrain_switch", "drain_a", "lp_gate", "drain_b", "nfet_g5v0d10v5", 5, 0.5, 400),
        bias("xdrain_bias_a", "drain_a", "hp_gate"),
        bias("xdrain_bias_b", "drain_b", "hp_gate"),
        ".ends igd_load_switch", "", ""])


def switched_load(drain_side):
    def edit(folder):
        switch_drive(folder)
        replace(folder, TOP, TUNE, "")
        replace(folder, TOP, ".subckt igloo_drive ", load_switch_network(drain_side) + ".subckt igloo_drive ")
        replace(folder, TOP, OUTPUT, OUTPUT + "\nxload_switch t3_p t3_n rf_out hp_gate lp_gate vss igd_load_switch")
    return edit


load_switch = switched_load(26)
lighter_load_switch = switched_load(22)


# option c: T3's secondary grounded at its end for high power and at a tap for low power
TAPPED = """
* centre-tapped primary, secondary tapped at the fraction lower of its turns from its grounded end
* Section inductance goes as turns squared and resistance as turns, and each section couples to each
* primary half by the factor that keeps k = 0.7 and Q = 12 for the whole windings.
.subckt igd_xfmr_ct_tap p1 ct1 n1 p2 tap n2 l1=1n l2=1n lower=0.2
.param upper = {1 - lower}
.param spread = {lower*lower + upper*upper + 2*igd_khalf*lower*upper}
.param lunit = {l2/spread}
.param lh1 = {l1/(2*(1 + igd_khalf))}
.param rw1 = {6.283185307*igd_f0*l1/igd_q}
.param rw2 = {6.283185307*igd_f0*l2/igd_q}
.param kx = {igd_k*sqrt((1 + igd_khalf)/2)*sqrt(spread)}
l1a p1 a1 {lh1}
r1a a1 ct1 {rw1/2}
l1b ct1 b1 {lh1}
r1b b1 n1 {rw1/2}
l2u p2 a2 {upper*upper*lunit}
r2u a2 tap {upper*rw2}
l2l tap b2 {lower*lower*lunit}
r2l b2 n2 {lower*rw2}
k1h l1a l1b {igd_khalf}
k2s l2u l2l {igd_khalf}
k1au l1a l2u {kx}
k1al l1a l2l {kx}
k1bu l1b l2u {kx}
k1bl l1b l2l {kx}
.ends igd_xfmr_ct_tap
"""
TAP_LOWER = 0.15
TAP_PRIMARY = "1.3n"
TAP_OUTPUT = "\n".join([
    "* output transformer with a switched tap",
    "* Each switch reaches its winding through a DC block, so that the open one rests at vdd and the",
    "* section's swing does not forward-bias its drain junction. Each gate is held at RF ground by its",
    "* own MIM behind 2 kOhm.",
    ".subckt igd_output_tap t3_p t3_ct t3_n rf_out hp_gate lp_gate vss",
    f"xt3 t3_p t3_ct t3_n rf_out tap bottom igd_xfmr_ct_tap l1={TAP_PRIMARY} l2=1.56n lower={TAP_LOWER}",
    mim("xtune_out", "rf_out", "vss", 31),
    "cpad_out rf_out vss 0.2p",
    mim("xblock_hp", "bottom", "hp_switch", 120),
    fet("xhp_switch", "hp_switch", "hp_switch_gate", "vss", "nfet_g5v0d10v5", 5, 0.5, 3000),
    quiet_gate("xhp_gate", "hp_switch_gate", "hp_gate"),
    bias("xhp_bias", "hp_switch", "lp_gate"),
    mim("xblock_lp", "tap", "lp_switch", 120),
    fet("xlp_switch", "lp_switch", "lp_switch_gate", "vss", "nfet_g5v0d10v5", 5, 0.5, 3000),
    quiet_gate("xlp_gate", "lp_switch_gate", "lp_gate"),
    bias("xlp_bias", "lp_switch", "hp_gate"),
    ".ends igd_output_tap", "", ""])


def tap_switch(folder):
    switch_drive(folder)
    (folder / "spice" / "transformers.spice").write_text((folder / "spice" / "transformers.spice").read_text() + TAPPED)
    replace(folder, TOP, ".subckt igloo_drive ", TAP_OUTPUT + ".subckt igloo_drive ")
    replace(folder, TOP, OUTPUT, "xoutput t3_p t3_ct t3_n rf_out hp_gate lp_gate vss igd_output_tap")


# option d: a third of the main pair on a gate of its own, AC-coupled from gp and biased from vb_main in high power
SEGMENT_UNITS = 75
MAIN_UNITS = 225


def schematic_block(symbol, x, y, attributes, pins):
    lines = [f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}"]
    for index, (dx, dy, net) in enumerate(pins):
        lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=lseg{x}_{y}_{index} lab={net}}}")
    return "\n".join(lines)


def nfet_block(name, x, y, units, drain, gate):
    attributes = (f"name={name} L=0.15 W=4 nf=1 mult={units}\nad=\"'W * 0.145'\"\npd=\"'W + 0.29'\"\n"
                  f"as=\"'W * 0.145'\"\nps=\"'W + 0.29'\"\nnrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
                  f"model=nfet_01v8\nspiceprefix=X\n")
    return schematic_block("sky130_fd_pr/nfet_01v8.sym", x, y, attributes,
                           [(20, -30, drain), (-20, 0, gate), (20, 30, "vss"), (20, 0, "vss")])


SEGMENT_SCHEMATIC = "\n".join([
    "T {main segment, off in low power} 3000 460 0 0 0.3 0.3 {}",
    nfet_block("Mseg_p", 3000, 600, SEGMENT_UNITS, "source_p", "seg_gate_p"),
    nfet_block("Mseg_n", 3300, 600, SEGMENT_UNITS, "source_n", "seg_gate_n"),
    schematic_block("sky130_fd_pr/cap_mim_m3_1.sym", 3600, 600,
                    "name=Cseg_p model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X", [(0, -30, "seg_gate_p"), (0, 30, "gp")]),
    schematic_block("sky130_fd_pr/cap_mim_m3_1.sym", 3900, 600,
                    "name=Cseg_n model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X", [(0, -30, "seg_gate_n"), (0, 30, "gn")]),
    schematic_block("sky130_fd_pr/res_high_po.sym", 4200, 600,
                    "name=Rseg_p W=1.41 L=8 model=res_high_po spiceprefix=X mult=1",
                    [(0, -30, "vb_seg"), (0, 30, "seg_gate_p"), (-20, 0, "vss")]),
    schematic_block("sky130_fd_pr/res_high_po.sym", 4500, 600,
                    "name=Rseg_n W=1.41 L=8 model=res_high_po spiceprefix=X mult=1",
                    [(0, -30, "vb_seg"), (0, 30, "seg_gate_n"), (-20, 0, "vss")]),
    "C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=vb_seg}", ""])

SEGMENT_LAYOUT = """
# main segment: two coupling MIMs, one above the other, beyond the auxiliary one
# The kit's MIM carries its bottom plate up to met4 along its right edge, so the segment's met4
# reaches both top plates from their left halves and never crosses a right edge.
set segment_via [expr {$coupling_x + 15.93 + 3.0}]
set segment_x [expr {$coupling_x + 2 * 15.93 + 6.6}]
set segment_rise [expr {$segment_x - 10.0}]
set segment_upper [expr {$coupling_y + 37.0}]
set segment_length [lindex $resistor(segment) 2]
set rseg_y [expr {$coupling_y - 15.93 - 2.0 - $segment_length / 2.0 - 2.7}]
set vb_seg_y [expr {$rseg_y - $segment_length / 2.0 - 4.0}]
foreach side {p n} sign {1 -1} {
    foreach part {lower upper} y [list $coupling_y $segment_upper] {
        place segment_${part}_$side sky130_fd_pr__cap_mim_m3_1 [expr {$sign * $segment_x}] $y w 30 l 30 nx 1 ny 1
        if {$sign < 0} {
            select cell segment_${part}_$side
            sideways
            select clear
        }
    }
    rect metal3 [expr {$sign * $block_inner}] [expr {$channel_bottom - 0.4}] [expr {$sign * ($plate_inner - 1.5)}] [expr {$channel_bottom + 0.4}]
    stack [expr {$sign * ($plate_inner - 2.3)}] [expr {$channel_bottom - 0.4}] [expr {$sign * ($plate_inner - 1.5)}] [expr {$channel_bottom + 0.4}] metal2 metal3
    rect metal2 [expr {$sign * ($plate_inner - 2.3)}] [expr {$channel_bottom - 0.4}] [expr {$sign * ($segment_via + 0.5)}] [expr {$channel_bottom + 0.4}]
    stack [expr {$sign * ($segment_via - 0.5)}] [expr {$channel_bottom - 0.5}] [expr {$sign * ($segment_via + 0.5)}] [expr {$channel_bottom + 0.5}] metal2 metal4
    rect metal4 [expr {$sign * ($segment_via - 0.5)}] [expr {$channel_bottom - 0.8}] [expr {$sign * ($segment_rise + 0.8)}] [expr {$channel_bottom + 0.8}]
    label_at seg_gate_$side metal4 [expr {$sign * ($segment_via + 1.0)}] [expr {$channel_bottom - 0.8}] [expr {$sign * ($segment_via + 2.0)}] [expr {$channel_bottom + 0.8}]
    rect metal3 [expr {$sign * ($coupling_x + 14.0)}] [expr {$coupling_y + 15.2}] [expr {$sign * ($segment_x - 14.0)}] [expr {$coupling_y + 17.4}]
    rect metal3 [expr {$sign * ($segment_x - 8.0)}] [expr {$coupling_y + 14.8}] [expr {$sign * ($segment_x + 8.0)}] [expr {$segment_upper - 14.8}]
    lassign [place_resistor segment_resistor_$side segment [expr {$sign * $segment_rise}] $rseg_y] hx hy top bottom
    lassign [pad $top 1.0] tx1 ty1 tx2 ty2
    stack $tx1 $ty1 $tx2 $ty2 metal1 metal4
    rect metal4 [expr {$sign * $segment_rise - 0.8}] $ty1 [expr {$sign * $segment_rise + 0.8}] $segment_upper
    lassign [pad $bottom 1.0] bx1 by1 bx2 by2
    stack $bx1 $by1 $bx2 $by2 metal1 metal2
    rect metal2 [expr {$sign * $segment_rise - 0.5}] [expr {$vb_seg_y - 0.4}] [expr {$sign * $segment_rise + 0.5}] $by2
}
rect metal2 [expr {-$segment_rise - 0.5}] [expr {$vb_seg_y - 0.4}] [expr {$segment_rise + 0.5}] [expr {$vb_seg_y + 0.4}]
label_at vb_seg metal2 -1.0 [expr {$vb_seg_y - 0.4}] 1.0 [expr {$vb_seg_y + 0.4}]

"""
LAYOUT = "layout/igd_core.tcl"
CORE_SCHEMATIC = "xschem/igd_core.sch"


def segment(folder):
    switch_drive(folder)
    main = MAIN_UNITS - SEGMENT_UNITS
    for side in ("p", "n"):
        replace(folder, CORE_SCHEMATIC, f"name=Mmain_{side} L=0.15 W=4 nf=1 mult={MAIN_UNITS}",
                f"name=Mmain_{side} L=0.15 W=4 nf=1 mult={main}")
    target = folder / CORE_SCHEMATIC
    target.write_text(target.read_text() + SEGMENT_SCHEMATIC)
    replace(folder, LAYOUT, f"set device(main)         {{sky130_fd_pr__nfet_01v8 4 0.15 {MAIN_UNITS}}}",
            f"set device(main)         {{sky130_fd_pr__nfet_01v8 4 0.15 {main}}}\n"
            f"set device(segment)      {{sky130_fd_pr__nfet_01v8 4 0.15 {SEGMENT_UNITS}}}")
    replace(folder, LAYOUT, "set resistor(aux)        {sky130_fd_pr__res_high_po_1p41 1.41 8}",
            "set resistor(aux)        {sky130_fd_pr__res_high_po_1p41 1.41 8}\n"
            "set resistor(segment)    {sky130_fd_pr__res_high_po_1p41 1.41 8}")
    replace(folder, LAYOUT, "foreach kind {main aux cascode replica_main replica_aux replica_cascode} {",
            "foreach kind {main segment aux cascode replica_main replica_aux replica_cascode} {")
    replace(folder, LAYOUT, "main [lindex $main_split 0] $channel_top]", "main $main_fingers $channel_top]")
    replace(folder, LAYOUT, "[list $row_bottom main [lindex $main_split 1] $channel_bottom",
            "[list $row_bottom segment [lindex $device(segment) 3] $channel_bottom")
    replace(folder, LAYOUT, "    foreach y [list $channel_top $channel_bottom] {", "    foreach y [list $channel_top] {")
    replace(folder, LAYOUT, "# resistor strip under the main block", SEGMENT_LAYOUT + "# resistor strip under the main block")
    replace(folder, TOP, CORE, CORE.replace(" vdd vss igd_core", " vdd vss vb_seg igd_core") + "\n"
            + fet("xseg_pass", "vb_main", "hp_gate", "vb_seg", "nfet_01v8", 2, 0.15, 1) + "\n"
            + fet("xseg_pull", "vb_seg", "lp_gate", "vss", "nfet_01v8", 1, 0.15, 1))


# option e: part of the driver mirror switched off in low power, on the best of b to d
BIAS_SCHEMATIC = "xschem/igd_bias.sch"


def pfet_block(name, x, y, width, length, units, drain, gate, source):
    attributes = (f"name={name} L={length} W={width} nf={2 if width == 8 else 1} mult={units}\n"
                  f"ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                  f"as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                  f"nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=pfet_01v8\nspiceprefix=X\n")
    return schematic_block("sky130_fd_pr/pfet_01v8.sym", x, y, attributes,
                           [(20, -30, source), (-20, 0, gate), (20, 30, drain), (20, 0, "vdd")])


def driver_cut(units):
    def edit(folder):
        kept = DRIVER_UNITS - units
        replace(folder, BIAS_SCHEMATIC, "{name=M4 L=0.5 W=8 nf=2 mult=70", f"{{name=M4 L=0.5 W=8 nf=2 mult={kept}")
        replace(folder, BIAS_SCHEMATIC, "{name=M8 L=0.25 W=2 nf=1 mult=70", f"{{name=M8 L=0.25 W=2 nf=1 mult={kept}")
        blocks = [f"T {{{units} driver mirror units for high power alone}} 3800 -20 0 0 0.3 0.3 {{}}",
                  pfet_block("M30", 3800, 100, 8, 0.5, units, "mirror_drv_hp", "pmos_gate", "vdd"),
                  pfet_block("M31", 3800, 300, 2, 0.25, units, "ib_drv", "aux_off", "mirror_drv_hp"),
                  pfet_block("M32", 3800, 900, 1, 0.15, 1, "mirror_drv_hp", "en", "vdd"), ""]
        target = folder / BIAS_SCHEMATIC
        target.write_text(target.read_text() + "\n".join(blocks))
    return edit


OPTIONS = {
    "a": ("today's low-power mode", []),
    "b": ("switched rf_out shunt and drain tuning", [load_switch]),
    "b2": ("switched rf_out shunt and lighter drain tuning", [lighter_load_switch]),
    "c": ("switched T3 tap", [tap_switch]),
    "d": ("segmented main pair", [segment]),
}
REDRAWN = {segment}
CANDIDATES = ["b", "b2", "c", "d"]
OPTIONS_ALL = {name: title for name, (title, _) in OPTIONS.items()}
DESIGNS = {
    "a": "The auxiliary pair's bias is pulled to ground and the main pair alone conducts, as the product is.",
    "b": ("The tuning MIM at rf_out (27.45 um square) becomes a 26 um square MIM to ground through a "
          "4000 um g5v0d10v5 switch that is closed in high power, its gate fed through about 2 kOhm and held at RF "
          "ground by a 50 um square MIM. A 26 um MIM from each cascode drain meets "
          "a 2000 um g5v0d10v5 switch between the two, closed in low power. Each open switch's node rests at "
          "vdd through about 20 kOhm of res_high_po."),
    "b2": ("As b with 22 um drain MIMs, which raise low power's drain load further and narrow its band."),
    "c": (f"T3's secondary is tapped at {TAP_LOWER:g} of its turns from its grounded end and its primary is "
          f"{TAP_PRIMARY.rstrip('n')} nH. High power grounds the end of the secondary and low power the tap, each through a "
          "DC-blocking MIM of about 29 pF (120 um square, an array of the kit's 30 um units) and a 15000 um "
          "g5v0d10v5 switch, each gate fed and bypassed as in b. The rf_out tuning MIM is 31 um square."),
    "d": (f"{SEGMENT_UNITS} of the main pair's {MAIN_UNITS} fingers a side take their gate through two 30 um "
          "coupling MIMs from gp and their bias from vb_main through an nfet_01v8 pass switch, which opens in low "
          "power while a second one grounds the segment's bias. Both parts run at the main replica's current "
          "density, so the replica and ib_main are unchanged. igd_core is redrawn with the segment in its second "
          "row."),
}


# runs

def prepare(folder, edits):
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    for edit in edits:
        edit(folder)
    config = folder / CONFIG
    config.write_text(config.read_text() + SUPPLY_ROWS)
    subprocess.run(["make", "-s", "netlists", "layout", "extract"], cwd=folder, check=True, capture_output=True)
    if REDRAWN.intersection(edits):
        subprocess.run(["make", "-s", "lef"], cwd=folder, check=True, capture_output=True)
        done = subprocess.run(["signoff", "run", "signoff/igd_core.toml", "--only", "lvs"], cwd=folder,
                              capture_output=True, text=True)
        (folder / "build" / "lvs.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise MeasureError("the redrawn igd_core does not pass signoff's lvs check (build/lvs.log in its copy)")


def simulate(folder, benches, point, out, extra=()):
    corner, vdd, temp = point
    command = ["signoff", "sim", CONFIG, *benches, "-j", "1", "--corner", corner, "--at", f"vdd={vdd:g}",
               "--at", f"temp={temp}", *extra, "--out", out]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{out}.log").write_text(done.stdout + done.stderr)
    result = folder / out / "spec" / "values.csv"
    # signoff sim exits 1 on a missed row too, so a run counts as failed only where it printed no figure
    if not result.is_file():
        tail = (done.stdout + done.stderr).strip().splitlines()[-1:] or [""]
        raise MeasureError(f"{' '.join(benches)} printed no figure (exit {done.returncode}): {tail[0]}")
    return values(result)


def single(measured, row, drive=None):
    found = [value for where, value in measured.get(row, [])
             if drive is None or re.search(rf"\bdrive_dbm={re.escape(f'{drive:g}')}(\.0)?(\s|$)", where)]
    if len(found) != 1:
        place = f" at {drive:g} dBm" if drive is not None else ""
        raise MeasureError(f"{len(found)} figures of {row}{place}, expected one")
    return found[0]


def sweep_points(measured, mode, drives):
    return [(drive, single(measured, f"pout_{mode}", drive), single(measured, f"psupply_{mode}", drive))
            for drive in drives]


def at_output(points, target):
    """Drive and supply power at the target output, linear in dBm between the two nearest sweep points around it."""
    ordered = sorted(points)
    outputs = [output for _, output, _ in ordered]
    if any(later <= earlier for earlier, later in zip(outputs, outputs[1:])):
        raise MeasureError(f"output does not rise with drive: {outputs}")
    for (drive1, output1, supply1), (drive2, output2, supply2) in zip(ordered, ordered[1:]):
        if output1 <= target <= output2:
            share = (target - output1) / (output2 - output1)
            return drive1 + share * (drive2 - drive1), supply1 + share * (supply2 - supply1)
    raise MeasureError(f"no two sweep points bracket {target:.2f} dBm (outputs {outputs[0]:.2f} to {outputs[-1]:.2f} dBm)")


def bracketed(points, target):
    outputs = [output for _, output, _ in points]
    return min(outputs) <= target <= max(outputs)


def find_drive(run, mode, target, points):
    """Adds sweep points until the target lies between two, then one point at the interpolated drive."""
    bench = f"drive_{mode}"
    for extension in range(EXTENSIONS + 1):
        if bracketed(points, target):
            break
        if extension == EXTENSIONS:
            at_output(points, target)
        drives = [drive for drive, _, _ in points]
        step = min(drives) - 4 if target < min(output for _, output, _ in points) else max(drives) + 4
        measured = run([bench], f"{mode}_extend{extension}", ["--at", f"drive_dbm={step:g}"])
        points = points + sweep_points(measured, mode, [step])
    estimate = round(at_output(points, target)[0], 1)
    if all(abs(estimate - drive) > 0.05 for drive, _, _ in points):
        measured = run([bench], f"{mode}_near", ["--at", f"drive_dbm={estimate:g}"])
        points = points + sweep_points(measured, mode, [estimate])
    return points


def run_count(measured):
    return len({where for found in measured.values() for where, _ in found})


def measure_point(folder, name):
    point = POINTS[name]
    corner = point[0]
    figures = {"runs": 0}
    sweeps = {}

    def run(benches, out, extra=(), where=point):
        measured = simulate(folder, benches, where, f"build/study/{out}", extra)
        figures["runs"] += run_count(measured)
        return measured

    for mode in ("hp", "lp"):
        drives = [FULL_DRIVE[mode], *COARSE_DBM]
        measured = run([f"drive_{mode}"], f"{mode}_sweep", ["--at", "drive_dbm=" + ",".join(f"{drive:g}" for drive in drives)])
        figures[f"pout_{mode}"] = single(measured, f"pout_{mode}", FULL_DRIVE[mode])
        figures[f"pae_{mode}"] = single(measured, f"pae_{mode}", FULL_DRIVE[mode])
        sweeps[mode] = sweep_points(measured, mode, drives)
    target = figures["pout_hp"] - BACK_OFF_DB
    figures["target"] = target
    for mode in ("hp", "lp"):
        sweeps[mode] = find_drive(run, mode, target, sweeps[mode])
        figures[f"drive_{mode}"], figures[f"supply_{mode}"] = at_output(sweeps[mode], target)
    figures["saving"] = 100 * (1 - figures["supply_lp"] / figures["supply_hp"])
    measured = run(["sparam"], "sparam")
    for row in ("gain_hp", "gain_lp", "flat_hp", "flat_lp"):
        figures[row] = single(measured, row)
    temps = STRESS_TEMPS[name]
    measured = run(["peak"], "peak", where=(corner, STRESS_VDD, ",".join(f"{temp:g}" for temp in temps)))
    for row in ("vpeak_1v8", "vpeak_5v0"):
        found = [value for _, value in measured.get(row, [])]
        if len(found) != len(temps):
            raise MeasureError(f"{len(found)} figures of {row}, expected {len(temps)}")
        figures[row] = max(found)
    return figures, sweeps


def attempt(folder, edits, point):
    try:
        prepare(folder, edits)
        figures, sweeps = measure_point(folder, point)
        return {"figures": figures, "sweeps": sweeps, "failure": ""}
    except subprocess.CalledProcessError as error:
        tail = (error.stderr or b"").decode(errors="replace").strip().splitlines()[-1:] or [""]
        return {"figures": None, "sweeps": None, "failure": f"{' '.join(error.cmd)} exited {error.returncode}: {tail[0]}"}
    except (MeasureError, OSError) as error:
        return {"figures": None, "sweeps": None, "failure": str(error)}


# judgement

def misses(figures, bounds=LP_BOUNDS):
    found = []
    for row, (kind, limit) in bounds.items():
        value = figures[row]
        if (kind == "min" and value < limit) or (kind == "max" and value > limit):
            word = "below" if kind == "min" else "above"
            found.append(f"{row} {value:.2f} {UNITS[row]} {word} {limit:g}")
    return found


def outcome(figures):
    found = []
    if figures["saving"] < SAVING_PCT:
        found.append(f"saving {SAVING_PCT - figures['saving']:.1f} points short")
    found += misses(figures) + [f"high power: {miss}" for miss in misses(figures, HP_BOUNDS)]
    return "; ".join(found) if found else "meets the budget"


def best(results, names):
    measured = [name for name in names if results[name]["figures"]]
    if not measured:
        return None
    clean = [name for name in measured if not misses(results[name]["figures"])]
    pool = clean or measured
    return max(pool, key=lambda name: results[name]["figures"]["saving"])


def driver_units_cut(base, reference):
    surplus = base["gain_lp"] - reference["gain_lp"]
    share = min(max(surplus, 0.0) / DRIVER_DB_PER_PCT / 100, DRIVER_CUT_MOST)
    return round(DRIVER_UNITS * share)


# the page and its figure

def cells(values, digits=2):
    return [f"{value:.{digits}f}" for value in values]


def table_lines(headings, rows):
    return list_table(headings, rows).split("\n") + [""]


def label(name, point):
    return f"{name}_{point}"


def supply_rows(results):
    rows = []
    for (name, point), result in results.items():
        figures = result["figures"]
        head = [name, point, f"``{label(name, point)}``"]
        if figures:
            rows.append(head + cells([figures["pout_hp"], figures["pae_hp"], figures["target"], figures["drive_hp"],
                                      figures["supply_hp"], figures["drive_lp"], figures["supply_lp"]])
                        + [f"{figures['saving']:.1f}"])
        else:
            rows.append(head + ["failed"] * 8)
    return rows


def row_rows(results):
    rows = []
    for (name, point), result in results.items():
        figures = result["figures"]
        head = [name, point]
        if figures:
            rows.append(head + cells([figures[row] for row in ("gain_lp", "pout_lp", "pae_lp", "flat_lp")])
                        + cells([figures["vpeak_1v8"], figures["vpeak_5v0"]], 3) + [outcome(figures)])
        else:
            rows.append(head + ["failed"] * 6 + [result["failure"]])
    return rows


def meets(result):
    return bool(result and result["figures"]) and outcome(result["figures"]) == "meets the budget"


def conclusion(results, champion, base):
    if champion is None:
        return ["No option other than today's produced figures, so the study draws no conclusion."]
    figures = results[(champion, "tt")]["figures"]
    others = {point: results.get((champion, point)) for point in ("ss", "ff")}
    if meets(results[(champion, "tt")]) and all(meets(result) for result in others.values()):
        return [f"Option {champion} ({OPTIONS_ALL[champion]}) meets the budget at tt, ss and ff, so a detector loop "
                "to the mode pin would save supply power."]
    short = SAVING_PCT - figures["saving"]
    lines = [f"No option meets the budget at every point. The best, option {champion} ({OPTIONS_ALL[champion]}), "
             f"saves {figures['saving']:.1f} % of its high-power supply at {figures['target']:.2f} dBm at tt"
             + (f", {short:.1f} points short of the 15 %." if short > 0 else ".")]
    rows = [miss for miss in outcome(figures).split("; ") if not miss.startswith("saving")]
    if rows:
        lines.append(f"At tt it also misses {', '.join(rows)}.")
    for point, result in others.items():
        if result is None:
            continue
        where = f"At {point} ({POINTS[point][1]:g} V, {POINTS[point][2]:g} C)"
        if not result["figures"]:
            lines.append(f"{where} the run failed ({result['failure']}).")
            continue
        other = result["figures"]
        gap = SAVING_PCT - other["saving"]
        missed = misses(other)
        lines.append(f"{where} it saves {other['saving']:.1f} %" + (f", {gap:.1f} points short" if gap > 0 else "")
                     + (f", and misses {', '.join(missed)}." if missed else ", with every low-power row met."))
    today = results.get(("a", "tt"))
    if today and today["figures"]:
        reference = today["figures"]
        lines.append(f"Today's low-power mode saves {reference['saving']:.1f} % at {reference['target']:.2f} dBm.")
        try:
            hp_today = at_output(today["sweeps"]["hp"], figures["target"])[1]
            lp_today = at_output(today["sweeps"]["lp"], figures["target"])[1]
            lines.append(
                f"At option {champion}'s target, today's design draws {hp_today:.1f} mW in high power and "
                f"{lp_today:.1f} mW in low power, against {figures['supply_hp']:.1f} and "
                f"{figures['supply_lp']:.1f} mW with option {champion}, so option {champion} draws "
                f"{100 * (1 - figures['supply_lp'] / hp_today):.1f} % less than today's high-power mode there.")
        except MeasureError:
            pass
        loss = reference["pout_hp"] - figures["pout_hp"]
        if loss > 0.05:
            lines.append(f"Its switches cost high power {loss:.2f} dB of output at 3 dBm of drive "
                         f"({figures['pout_hp']:.2f} against {reference['pout_hp']:.2f} dBm) and PAE falls from "
                         f"{reference['pae_hp']:.1f} to {figures['pae_hp']:.1f} %, so part of the saving against its "
                         "own high power is that loss.")
    lighter, plain = results.get(("b2", "tt")), results.get(("b", "tt"))
    if lighter and plain and lighter["figures"] and plain["figures"]:
        lines.append(f"The lighter drain tuning of option b2 takes the saving from {plain['figures']['saving']:.1f} to "
                     f"{lighter['figures']['saving']:.1f} % and flat_lp from {plain['figures']['flat_lp']:.2f} to "
                     f"{lighter['figures']['flat_lp']:.2f} dB, because the higher load narrows low power's band.")
    if champion == "e" and base and results[(base, "tt")]["figures"]:
        lines.append(f"The driver cut of option e adds {figures['saving'] - results[(base, 'tt')]['figures']['saving']:.1f} "
                     f"points to option {base}'s saving.")
    needed = (1 - SAVING_PCT / 100) * figures["supply_hp"]
    if needed < figures["supply_lp"]:
        lines.append(f"At tt the budget needs low power at {needed:.1f} mW, {figures['supply_lp'] - needed:.1f} mW "
                     "below what it draws. The load that gives the saving also narrows low power's band, so flat_lp "
                     "bounds how far it can rise, and the switches that change it cost high power its output and "
                     "PAE.")
    return [" ".join(lines)]


def document(results, champion, base, commit, units):
    runs = sum(result["figures"]["runs"] for result in results.values() if result["figures"])
    lines = ["Low-power mode study", "====================", "",
             "This page is written by ``make lpstudy`` (``python3 -m igloo.lp_study``) and is not edited by hand.", "",
             "In low-power mode the auxiliary pair's bias is pulled to ground and the main pair alone conducts. The "
             "options below change how low-power mode loads and biases the main pair, so that it draws less supply "
             "power than high-power mode at the same output. A detector loop to the mode pin is worth building only "
             "if low-power mode draws at least 15 % less than high-power mode at 6 dB below high power's output at "
             "3 dBm of drive, with every low-power row of the specification met.", "",
             "Options", "-------", ""]
    designs = [[name, OPTIONS_ALL[name], DESIGNS[name]] for name in DESIGNS]
    if "e" in OPTIONS_ALL:
        designs.append(["e", OPTIONS_ALL["e"], design_e(units, base)])
    lines += table_lines(["Option", "Name", "Change in the copy"], designs)
    lines += ["Every switch is a kit device driven from aux_off through kit inverters (hp_on, and the buffered "
              "hp_gate and lp_gate), so that en low leaves every switch in its low-power state. Switches that see the output swing "
              "are nfet_g5v0d10v5, the others nfet_01v8.", "",
              "Method", "------", "",
              "Each option is a copy of the project under ``build/lp_study/`` with the change made in its text. "
              "Each copy draws and extracts igd_core and runs ``signoff sim`` with ``-j 1`` on the package model of "
              "every bench, so every figure comes from the extracted igd_core with the other cells from their "
              "schematics. A copy whose igd_core is redrawn must first pass signoff's lvs check. The copy's "
              "configuration adds two stretch rows that record drive_hp's and drive_lp's supply power, and the "
              "figures are read from each run's values file.", "",
              "The target output is high power's output at 3 dBm of drive less 6 dB. Each mode is run at its full "
              "drive (3 dBm in high power, -5 dBm in low power) and at -16, -12 and -8 dBm, extended by 4 dB steps "
              "if the target is not between two points. The drive that gives the target is interpolated linearly "
              "in dB between the two points around it, and one more run is made at that drive. The drive and the "
              "supply power at the target are then interpolated linearly in output dBm between the two runs nearest "
              "to it on either side. The saving is one less the ratio of low to high power's supply power there.", "",
              "Option e is built on the option of b to d with the largest saving at tt among those whose low-power "
              "rows are met there. The best option, chosen by the same rule from b to e, is also run at ss and ff.",
              "",
              "gain_lp and flat_lp come from the sparam bench, pout_lp and pae_lp from drive_lp at -5 dBm, and "
              "vpeak_1v8 and vpeak_5v0 from the peak bench, which runs both modes and the mode edges, at the "
              "specification's 1.65 V and at -40 and 85 C at tt, 85 C at ss and -40 C at ff. The other figures are "
              "at the point named in each row (tt is 1.5 V and 27 C, ss 1.35 V and 85 C, ff 1.65 V and -40 C).", "",
              "Supply power at the target output", "---------------------------------", ""]
    lines += table_lines(["Option", "Point", "Copy", "pout_hp at 3 dBm (dBm)", "pae_hp at 3 dBm (%)", "Target (dBm)",
                         "HP drive (dBm)", "HP supply (mW)", "LP drive (dBm)", "LP supply (mW)", "Saving (%)"],
                        supply_rows(results))
    lines += ["Low-power rows", "--------------", ""]
    lines += table_lines(["Option", "Point", "gain_lp (dB)", "pout_lp (dBm)", "pae_lp (%)", "flat_lp (dB)",
                         "vpeak_1v8 (V)", "vpeak_5v0 (V)", "Outcome against the budget"], row_rows(results))
    lines += [f"Every figure above comes from one run of ``make lpstudy``, {runs} simulations by ``signoff sim`` in "
              f"the copies named in the first table, taken from the working tree on commit {commit}, with its "
              "results kept in ``build/lp_study/results.json``. Each copy keeps its decks, logs and values under its "
              "own ``build/study/``.", "",
              ".. image:: figures/lp_study.png", "",
              "Conclusion", "----------", ""]
    lines += conclusion(results, champion, base) + [""]
    return "\n".join(lines)


def design_e(units, base):
    return (f"Option {base} with {units} of the driver mirror's {DRIVER_UNITS} units on a drain switch that "
            "aux_off opens, so that low power runs the driver at less current. The cut spends the low-power gain "
            f"that option {base} gained over today's at {DRIVER_DB_PER_PCT:g} dB per percent of driver current, "
            "the sensitivity given in IGLOO-DRIVE architecture, section Step 7, and is at most half the mirror.")


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (supply_axis, saving_axis) = plt.subplots(1, 2, figsize=(7.6, 3.4), dpi=100)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    names = list(dict.fromkeys(name for name, _ in results))
    colour = {name: colours[index % len(colours)] for index, name in enumerate(names)}
    for (name, point), result in results.items():
        if point != "tt" or not result["figures"]:
            continue
        modes = (("hp", "--"), ("lp", "-")) if name == "a" else (("lp", "-"),)
        for mode, style in modes:
            points = sorted(result["sweeps"][mode])
            supply_axis.plot([output for _, output, _ in points], [supply for _, _, supply in points], style,
                             marker=".", color=colour[name], linewidth=1, label=f"{name} {mode.upper()}")
        figures = result["figures"]
        supply_axis.plot([figures["target"]] * 2, [figures["supply_hp"], figures["supply_lp"]], "o",
                         color=colour[name], markerfacecolor="none")
    bars = [(f"{name}\n{point}", result["figures"]["saving"], colour[name])
            for (name, point), result in results.items() if result["figures"]]
    saving_axis.bar(range(len(bars)), [saving for _, saving, _ in bars], color=[tint for _, _, tint in bars])
    saving_axis.set_xticks(range(len(bars)), [text for text, _, _ in bars], fontsize=7)
    saving_axis.axhline(SAVING_PCT, color="grey", linestyle="--", linewidth=0.8)
    saving_axis.set_ylabel("LP below HP at the target (%)")
    supply_axis.set_xlim(6, 17)
    supply_axis.set_ylim(40, 140)
    supply_axis.set_xlabel("Output (dBm)")
    supply_axis.set_ylabel("Supply power (mW)")
    supply_axis.legend(fontsize=7)
    for axis in (supply_axis, saving_axis):
        axis.grid(alpha=0.3)
    figure.suptitle("Extracted igd_core, other cells from their schematics. Sweeps at tt, 1.5 V, 27 C with each "
                    "option's target circled; 15 % budget dashed", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def commit_name():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m igloo.lp_study")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "lp_study")
    parser.add_argument("--document", type=Path, default=ROOT / "doc" / "lp_study.rst")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--document-only", action="store_true", help="rewrite the page from the last run's results")
    arguments = parser.parse_args(argv)
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    saved = folder / "results.json"
    if arguments.document_only:
        return publish(arguments.document, **load(saved))
    commit = commit_name()
    plans = {name: edits for name, (_, edits) in OPTIONS.items()}

    def run(job):
        name, point = job
        return job, attempt(folder / label(name, point), plans[name], point)

    with ThreadPoolExecutor(arguments.workers) as pool:
        results = dict(pool.map(run, [(name, "tt") for name in OPTIONS]))
        reference = results[("a", "tt")]["figures"]
        base = best({name: results[(name, "tt")] for name in CANDIDATES}, CANDIDATES)
        units = 0
        if base and reference:
            units = driver_units_cut(results[(base, "tt")]["figures"], reference)
        if base is None or reference is None:
            results[("e", "tt")] = {"figures": None, "sweeps": None, "failure": "today's option or every one of b to d failed"}
        elif units == 0:
            results[("e", "tt")] = {"figures": None, "sweeps": None,
                                    "failure": f"option {base} gained no low-power gain over today's to spend"}
        else:
            plans["e"] = plans[base] + [driver_cut(units)]
            results.update(pool.map(run, [("e", "tt")]))
        champion = best({name: results[(name, "tt")] for name in CANDIDATES + ["e"]}, CANDIDATES + ["e"])
        if champion:
            results.update(pool.map(run, [(champion, "ss"), (champion, "ff")]))

    state = dict(results=results, champion=champion, commit=commit, units=units)
    save(saved, **state)
    return publish(arguments.document, **state)


def save(path, results, **rest):
    path.write_text(json.dumps(dict(rest, results=[[list(key), value] for key, value in results.items()])))


def load(path):
    data = json.loads(path.read_text())
    data = {key: data[key] for key in ("results", "champion", "commit", "units")}
    data["results"] = {tuple(key): value for key, value in data["results"]}
    for value in data["results"].values():
        if value["sweeps"]:
            value["sweeps"] = {mode: [tuple(point) for point in points] for mode, points in value["sweeps"].items()}
    return data


def publish(path, results, champion, commit, units):
    base = best({name: results[(name, "tt")] for name in CANDIDATES if (name, "tt") in results}, CANDIDATES)
    if ("e", "tt") in results:
        OPTIONS_ALL["e"] = f"{OPTIONS_ALL[base]}, with less driver current" if base else "less driver current"
    path.write_text(document(results, champion, base, commit, units))
    plot(results, path.parent / "figures" / "lp_study.png")
    print(path.read_text())
    failed = [f"{name} at {point}" for (name, point), result in results.items() if not result["figures"]]
    if failed:
        print(f"failed: {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
