# ==============================================================================
# write_phases.py : types out the phases netlist from kit cells
# ==============================================================================
# The logic is chosen here by hand; the script only spells it out in aligned
# columns.  Run it from the project root after any change to the logic.
import textwrap

RULE = "* " + "-" * 78
PORTS = ("clk1 clk2 track rst hi lo a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz "
         "b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz tie hold equalize preset strobe select phase1 phase2 "
         "vddd vss")
OUTPUTS = PORTS.split()[6:29]

sections = []
def section(title, rows, note=None):
    sections.append((title, rows, note))

inputs = [
    ("Xrst_inverter", "rst_n rst", "sg13g2_inv_1", "flop resets, preset"),
    ("Xtrack_inverter", "track_n track", "sg13g2_inv_1", "track latch data"),
]
section("Inputs", inputs)

main = []
for phase, other in ((1, 2), (2, 1)):
    main += [
        (f"Xclk{phase}_delay", f"clk{phase}_slow clk{phase}", "delay", "drawn, falls about 2.5 ns late"),
        (f"Xclk{phase}_settle", f"clk{phase}_late clk{phase}_slow", "sg13g2_buf_2", "sharp edges ahead of the main gate"),
        (f"Xmain{phase}_gate", f"main{phase} main{other} clk{phase}_late", "sg13g2_nor2b_2",
         "cross-coupled pair"),
        (f"Xmain{phase}_delay", f"main{phase}_late main{phase}", "delay", "rises after the equalizer opens"),
        (f"Xearly{phase}_gate", f"early{phase} clk{phase} main{phase}", "sg13g2_and2_1", "two gate inputs"),
    ]
main += [
    ("Xphase1_driver", "phase1 main1", "sg13g2_buf_2", "amplifier switches"),
    ("Xmain2_inverter", "main2_n main2", "sg13g2_inv_1", "three loads"),
    ("Xphase2_driver", "phase2 main2_n", "sg13g2_inv_2", "amplifier switches"),
]
section("Main and early phases", main,
        "Each main phase follows its clock's drawn delay, is gated by the other phase's net itself and "
        "leaves the block as phase1 or phase2, so the gap holds at every load of both. The delay holds "
        "each main phase about 3 ns past its clock, which sets the strobe width, and its rising edge "
        "starts the phase about 1 ns after the clock: the gap is the clocks' 4 ns less the hold plus "
        "that rising edge. A bank closes the loop and drives its DAC only while both its main phase and "
        "the delayed copy are high, so the equalizer is open before the loop closes.")

regs = [
    ("Xrelease_first", "release1 main1 rst_n rst_n", "sg13g2_dfrbpq_1", "second flop, track latch resets"),
    ("Xrelease_second", "release2 main1 release1 rst_n", "sg13g2_dfrbpq_1", "single load"),
    ("Xhold_driver", "hold release2", "sg13g2_inv_2", "two switches, tie gate"),
    ("Xtrack1_latch", "track1_n track_n main1 release1", "sg13g2_dlhrq_1", "open in main1"),
    ("Xtrack1_inverter", "track1 track1_n", "sg13g2_inv_1", "two gate inputs"),
    ("Xtrack2_latch", "track2_n track1_n main2 release1", "sg13g2_dlhrq_1", "open in main2"),
    ("Xselect_driver", "select track2_n", "sg13g2_inv_2", "selector, also track2"),
]
section("Hold and track", regs,
        "The hold flops take rst_n as data because the kit tie cell's floating nodes stop the operating "
        "point at slow_cold, and release hold at the second phase1 edge after rst. The track "
        "latches form a two-phase pipeline: track1 follows track while phase1 is high and holds it "
        "through phase2, the only phase that reads it, and track2 copies track1 while phase2 is high "
        "and holds it through phase1. They stay reset until the first phase1 edge after rst, where "
        "flops clocked by phase1 would first load, and both read tracking while reset.")

decisions = [
    ("Xdecision_gate", "decision_open a_amplify b_amplify", "sg13g2_nor2_1", "both latch gates"),
    ("Xhigh_latch", "high hi decision_open", "sg13g2_dlhq_1", "three gate inputs"),
    ("Xlow_latch", "low lo decision_open", "sg13g2_dlhq_1", "three gate inputs"),
    ("Xhigh_inverter", "high_n high", "sg13g2_inv_1", "two DAC gates"),
    ("Xlow_inverter", "low_n low", "sg13g2_inv_1", "two DAC gates"),
]
section("Decision latches", decisions,
        "One latch pair serves both banks. It is open only while neither bank amplifies, so it takes hi "
        "and lo after the strobe that ends each main phase, closes once the next bank closes its loop, "
        "and holds the decision while the comparators strobe again at the end of that phase. A DAC select "
        "falls with its bank's amplify gate, before the latches open. The latches are open at the "
        "operating point, so they need no reset.")

def dac_selects(bank):
    """DAC selects of one bank, each a NOR straight onto its switches."""
    return [
        (f"X{bank}_dacp_gate", f"{bank}_dacp {bank}_amplify_n high_n", "sg13g2_nor2_2", "two switches"),
        (f"X{bank}_dacn_gate", f"{bank}_dacn {bank}_amplify_n low", "sg13g2_nor2_2", "two switches"),
        (f"X{bank}_dacz_gate", f"{bank}_dacz {bank}_amplify_n high low_n", "sg13g2_nor3_2", "two switches"),
    ]

bank_a = [
    ("Xa_track_gate", "a_track_n main1 select main2 track1", "sg13g2_a22oi_1", "driver and tie gate"),
    ("Xa_track_driver", "a_track a_track_n", "sg13g2_inv_2", "four switches"),
    ("Xa_topvcm_gate", "a_topvcm_n early2 track1 early1", "sg13g2_a21oi_1", "single load"),
    ("Xa_topvcm_driver", "a_topvcm a_topvcm_n", "sg13g2_inv_2", "two switches, strobe gate"),
    ("Xa_sample_gate", "a_sample_n main1 track2_n", "sg13g2_nand2_1", "three loads"),
    ("Xa_sample_driver", "a_sample a_sample_n", "sg13g2_inv_2", "two switches"),
    ("Xa_amplify_term", "a_amplify_term_n main2 track1_n", "sg13g2_nand2_1", "single load"),
    ("Xa_feedback_gate", "a_feedback a_sample_n a_amplify_term_n", "sg13g2_nand2_2", "two switches"),
    ("Xa_amplify_gate", "a_amplify_n main2 main2_late track1_n", "sg13g2_nand3_1", "driver and DAC gates"),
    ("Xa_amplify_driver", "a_amplify a_amplify_n", "sg13g2_inv_2", "two switches, two gates"),
] + dac_selects("a")
section("Bank A", bank_a)

bank_b = [
    ("Xb_topvcm_gate", "b_topvcm_n early1 select early2", "sg13g2_a21oi_1", "single load"),
    ("Xb_topvcm_driver", "b_topvcm b_topvcm_n", "sg13g2_inv_2", "two switches, strobe gate"),
    ("Xb_sample_driver", "b_sample main2_n", "sg13g2_inv_2", "two switches"),
    ("Xb_feedback_gate", "b_feedback main2_n a_sample_n", "sg13g2_nand2_2", "two switches"),
    ("Xb_amplify_gate", "b_amplify_n main1 main1_late track2_n", "sg13g2_nand3_1", "driver and DAC gates"),
    ("Xb_amplify_driver", "b_amplify b_amplify_n", "sg13g2_inv_2", "two switches, two gates"),
] + dac_selects("b")
section("Bank B", bank_b)

control = [
    ("Xtie_gate", "tie a_track_n hold", "sg13g2_nor2_2", "two switches"),
    ("Xequalize_gate", "equalize main1 main2 a_amplify b_amplify", "sg13g2_nor4_2", "one switch"),
    ("Xpreset_driver", "preset rst_n", "sg13g2_inv_2", "ten amplifier switches"),
    ("Xstrobe1_ready", "strobe1_ready clk1 a_topvcm", "sg13g2_nor2_1", "single load"),
    ("Xstrobe2_ready", "strobe2_ready clk2 b_topvcm", "sg13g2_nor2_1", "single load"),
    ("Xstrobe_gate", "strobe_raw_n main1 strobe1_ready main2 strobe2_ready", "sg13g2_a22oi_1", "delay and driver"),
    ("Xstrobe_delay", "strobe_late_n strobe_raw_n", "sg13g2_dlygate4sd1_1", "behind the top-plate inverters"),
    ("Xstrobe_driver", "strobe strobe_raw_n strobe_late_n", "sg13g2_nor2_2", "two comparator clocks"),
]
section("Control and strobe", control,
        "The equalizer shorts the amplifier inputs between the main phases, while neither bank closes the loop, "
        "and closes only once both amplify gates are low. "
        "Without it the floating inputs took up 2 to 6 mV of charge injection and drift in the gap, which the next "
        "bank carried into its residue. "
        "Each strobe term waits for the sampling bank's top-plate control to fall after its clock, and is low "
        "from the clock's rise, so the strobe never pulses while a main phase rises. One short delay cell "
        "keeps the strobe's rise behind the bank's local inverters that open the top-plate PMOS devices, "
        "and the strobe falls with its main phase.")

wires = []
for net in ["main1_late", "main2_late", "early1", "early2", "track1", "track1_n", "track2_n",
            "release1", "rst_n", "high", "high_n", "low", "low_n", "decision_open", "a_sample_n", "a_amplify_n",
            "b_amplify_n", "main1", "main2", "main2_n", "a_track_n", "strobe_raw_n"]:
    wires.append((f"XC{net}", f"{net} vss", "cparasitic c=2f", "fanout route"))
for net in OUTPUTS:
    wires.append((f"XC{net}", f"{net} vss", "cparasitic c=5f", "output route"))
section("Wire loads", wires)

rows = [r for _, rs, _ in sections for r in rs]
w_name = max(len(r[0]) for r in rows) + 2
w_pins = max(len(r[1]) + (0 if r[2].startswith("cparasitic") else len(" vddd vss")) for r in rows) + 2
w_cell = max(len(r[2]) for r in rows) + 2

out = []
out.append("* " + "=" * 78)
out.append("* phases.spice : clock phases and switch controls from kit cells")
out.append("* " + "=" * 78)
out.append("* Typed out by scripts/write_phases.py; change the script, not this file.")
out.append("")
out.append(f".subckt phases {PORTS}")
for title, rs, note in sections:
    out += ["", RULE, f"* {title}", RULE]
    if note:
        out += ["* " + line for line in textwrap.wrap(note, 96)]
    for name, pins, cell, comment in rs:
        full = pins if cell.startswith("cparasitic") else pins + " vddd vss"
        line = f"{name:<{w_name}}{full:<{w_pins}}{cell:<{w_cell}}"
        line = (line + (f"$ {comment}" if comment else "")).rstrip()
        out.append(line)
out += ["", ".ends phases", ""]
open("cells/phases.spice", "w").write("\n".join(out))
