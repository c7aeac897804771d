# ----------------------------------------------------------------------
# cc_loop_deck.py  writes the return-ratio bench of the loop through Cc
# ----------------------------------------------------------------------
import re
import sys
from pathlib import Path

SUFFIX = "_cc_break"
CAPACITOR_MODEL = "sky130_fd_pr__cap_mim_m3_1"
BROKEN_NODE = "vc"
OTHER_PLATE = "out"
TOP_PLATE = "cc_top"
MARGIN_START = "* ---- gain margin"
MARGIN_END = "* ---- margins, for a negative-feedback loop only"
CELL_INCLUDES = ("../subckt/bias.spice", "../subckt/cal_switch.spice", "../subckt/latch.spice")

PROBE = f"""\
* Return-ratio probe between Cc's top plate and vc: a series voltage source
* and a shunt current source into the top plate, both off at DC.
vcc_probe {TOP_PLATE} {BROKEN_NODE} dc 0 ac 0
icc_probe vss {TOP_PLATE} dc 0 ac 0"""

BENCH = """\
* ---- supply and sources, 1 kOhm each ----------------------------------------
vsupply vdd 0 {{vdd}}
vref    ref_source 0 0.9
rref    ref_source ref 1k
vinp    inp_source 0 0.9
rinp    inp_source inp 1k
ven     en_source 0 {{vdd}}
ren     en_source en 1k

.include {code64}

* ---- buffer in unity gain with 100 pF --------------------------------------
* vprobe between out and sense is the loop bench's probe. Its own run is
* added to each injection run so that sense carries no signal, which opens
* the outer loop in AC as the loop bench does, while the operating point
* stays that of the buffer. With the outer loop closed the return ratio at Cc
* has right-half-plane poles (cut from vc, Cc leaves the buffer oscillating
* from rail to rail at tt), and margins read from it would not tell
* stability.
xdut vdd 0 ref inp out sense en trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ loop_open fire comp twiller{suffix}
cload  out 0 100p
vprobe sense out dc 0 ac 0

* Starting guess for the OTA's inner nodes, as in the loop bench.
.nodeset v(out)=0.9
+        v(xdut.xota.fold_left)={{vdd-0.4}} v(xdut.xota.fold_right)={{vdd-0.4}}
+        v(xdut.xota.stage2_fold)={{vdd-0.41}} v(xdut.xota.v1)=0.75 v(xdut.xota.v2)=0.7
+        v(xdut.xota.vc)=0.4
.option klu
"""

CONTROL_START = f"""\
.control
set num_threads=1
optran 1 1 1 50n 200u 0

* ---- operating point --------------------------------------------------------
* A failed operating point falls back to a transient one, which can settle in
* another state, so out must sit near ref.
op
let out_from_ref_mv = (v(out) - v(ref))*1000
set operating_point = $curplot

* ---- outer loop probe -------------------------------------------------------
alter @vprobe[acmag] = 1
ac dec 100 1 1g
let outer_sense = v(sense)
let outer_top = v(xdut.xota.{TOP_PLATE})
let outer_vc = v(xdut.xota.{BROKEN_NODE})
let outer_current = i(v.xdut.xota.vcc_probe)
set outer_run = $curplot

* ---- voltage injection, outer loop opened -----------------------------------
alter @vprobe[acmag] = 0
alter @v.xdut.xota.vcc_probe[acmag] = 1
ac dec 100 1 1g
let share = -v(sense)/{{$outer_run}}.outer_sense
let top_voltage = v(xdut.xota.{TOP_PLATE}) + share*{{$outer_run}}.outer_top
let vc_voltage = v(xdut.xota.{BROKEN_NODE}) + share*{{$outer_run}}.outer_vc
let voltage_ratio = -top_voltage/vc_voltage
set voltage_run = $curplot

* ---- current injection, outer loop opened -----------------------------------
alter @v.xdut.xota.vcc_probe[acmag] = 0
alter @i.xdut.xota.icc_probe[acmag] = 1
ac dec 100 1 1g
let share = -v(sense)/{{$outer_run}}.outer_sense
let probe_current = i(v.xdut.xota.vcc_probe) + share*{{$outer_run}}.outer_current
let current_ratio = (1 - probe_current)/probe_current

* ---- return ratio -----------------------------------------------------------
* Middlebrook's double injection: T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv the
* voltage ratio across the series source and Ti the ratio of the injected
* current taken by the top plate to the current that flows on into vc. T is
* positive for negative feedback.
let voltage_ratio = {{$voltage_run}}.voltage_ratio
let loopgain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loopgain)
let loop_phase = 180/pi*cph(loopgain)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf

"""

CONTROL_END = """\
* ---- margins, for a negative-feedback loop only ----------------------------
* The loop passes through Cc, so its gain falls to nothing at DC and its
* phase there tells nothing. A reversed loop reads a phase margin below 90
* degrees half a turn off, above 180 or below -90 degrees, so neither may
* print.
let negative_feedback = (pm_deg gt -90)*(pm_deg lt 180)
let out_from_ref_mv = {$operating_point}.out_from_ref_mv
if abs(out_from_ref_mv) gt 50
  echo "no margins: out is not at ref in the operating point"
else
  if negative_feedback
    print ugf_mhz pm_deg gain_margin_db phase_crossing_mhz
  else
    echo "no margins: the phase margin reads half a turn off"
  end
end
.endc
"""


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def words(line):
    """(start, end, word) of each word, with quoted and braced values kept whole."""
    masked = re.sub(r"'[^']*'|\{[^}]*\}", lambda match: "_" * len(match[0]), line)
    return [(match.start(), match.end(), line[match.start():match.end()]) for match in re.finditer(r"\S+", masked)]


def splice(line, span, text):
    return line[:span[0]] + text + line[span[1]:]


def renamed(text, names, suffix=SUFFIX):
    """The text with the subcircuits in names, and every instance of them, given the suffix."""
    names = {name.lower() for name in names}
    lines = []
    for line in logical_lines(text):
        found = words(line)
        if not found:
            lines.append(line)
            continue
        keyword = found[0][2].lower()
        if keyword in (".subckt", ".ends") and len(found) > 1 and found[1][2].lower() in names:
            line = splice(line, found[1][:2], found[1][2] + suffix)
        elif keyword.startswith("x"):
            model = [word for word in found[1:] if "=" not in word[2]][-1]
            if model[2].lower() in names:
                line = splice(line, model[:2], model[2] + suffix)
        lines.append(line)
    return "\n".join(lines) + "\n"


def subcircuit_form(netlist):
    """An xschem netlist with its top level turned into a subcircuit, as make subckts does."""
    text = re.sub(r"(?m)^\*\*\.subckt ", ".subckt ", netlist)
    text = re.sub(r"(?m)^\*\*\.ends", ".ends", text)
    return re.sub(r"(?m)^\.end[ \t]*$", "", text)


def is_cc(found):
    """A MIM capacitor between vc and out, by any instance name, as on the sheet or in the extraction."""
    if not found[0][2].lower().startswith("x") or len(found) < 4:
        return False
    return found[3][2] == CAPACITOR_MODEL and sorted(word[2] for word in found[1:3]) == sorted((BROKEN_NODE, OTHER_PLATE))


def broken_ota(netlist, cell="ota"):
    """The cell's netlist, renamed, with Cc's vc terminal moved to the probe."""
    text = subcircuit_form(netlist)
    names = re.findall(r"(?mi)^\.subckt\s+(\S+)", text)
    if cell not in names:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    lines, current, breaks = [], "", 0
    for line in logical_lines(renamed(text, names)):
        found = words(line)
        keyword = found[0][2].lower() if found else ""
        if keyword == ".subckt":
            current = found[1][2].lower()
        if found and current == cell + SUFFIX and is_cc(found):
            node = [word for word in found[1:3] if word[2] == BROKEN_NODE][0]
            line = splice(line, node[:2], TOP_PLATE) + "\n" + PROBE
            breaks += 1
        lines.append(line)
    if breaks != 1:
        raise ValueError(f"{cell} holds {breaks} capacitors {CAPACITOR_MODEL} between {BROKEN_NODE} and {OTHER_PLATE}")
    return "\n".join(lines) + "\n"


def margin_block(loop_deck):
    """The gain-margin lines of the loop bench, which read loop_db, loop_phase and ugf_hz."""
    start, end = loop_deck.find(MARGIN_START), loop_deck.find(MARGIN_END)
    if start < 0 or end < start:
        raise ValueError("the loop deck has no gain-margin section")
    return loop_deck[start:end]



def cc_loop_deck(ota_netlist, wiring, loop_deck, cell_includes=CELL_INCLUDES, code64="../../bench/code64.spice",
                 source="the ota sheet netlist"):
    cells = "".join(f".include {path}\n" for path in cell_includes)
    found = re.search(r"(?ms)^\.subckt twiller_analog\b.*?^\.ends\b[^\n]*\n", wiring)
    if not found:
        raise ValueError("the wiring holds no subcircuit twiller_analog")
    wiring = renamed(found[0], {"twiller_analog", "ota"}).replace("twiller_analog" + SUFFIX, "twiller" + SUFFIX)
    if "ota" + SUFFIX not in wiring:
        raise ValueError("twiller_analog holds no ota")
    return f"""\
* twiller return ratio of the loop through Cc
* ---------------------------------------------------------------------------
* cc_loop.spice
* Written by bench/cc_loop_deck.py from {source}
* ---------------------------------------------------------------------------

* This bench runs on a renamed copy of the ota, since a deck cannot split a
* net inside a cell that signoff supplies. The loop out, Cc, vc, the buffers
* MG1 and MG2, V1 and V2 and the output stage is broken between Cc's top
* plate and vc.
{cells}
{broken_ota(ota_netlist)}
{wiring}
{BENCH.format(code64=code64, suffix=SUFFIX)}
{CONTROL_START}{margin_block(loop_deck)}{CONTROL_END}
.end
"""


def main(ota_netlist, wiring, loop_deck, output, source="the ota sheet netlist"):
    deck = cc_loop_deck(Path(ota_netlist).read_text(), Path(wiring).read_text(), Path(loop_deck).read_text(),
                        source=source)
    deck = re.sub(r"\n{3,}", "\n\n", deck)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(deck)
    print(f"{output}: Cc broken at {BROKEN_NODE}")


if __name__ == "__main__":
    if len(sys.argv) not in (5, 6):
        sys.exit("usage: cc_loop_deck.py OTA_NETLIST TWILLER_ANALOG LOOP_DECK OUTPUT [SOURCE]")
    main(*sys.argv[1:])
