# ==============================================================================
# write_phases.py : types out the phases netlist from kit cells
# ==============================================================================
# The logic is chosen here by hand; the script only spells it out in aligned
# columns.  Run it from the project root after any change to the logic.
RULE = "* " + "-" * 78
PORTS = ("clk1 clk2 track rst hi lo a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz "
         "b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz tie hold equalize preset strobe select phase1 phase2 "
         "vddd vss")
OUTPUTS = PORTS.split()[6:29]

sections = []
def section(title, rows, note=None):
    sections.append((title, rows, note))

inputs = [
    ("Xrst_inverter", "rst_n rst", "sg13g2_inv_1", "nine register pins"),
    ("Xtrack_gate", "track_next_n track rst", "sg13g2_nor2_1", "two register inputs"),
]
section("Inputs", inputs)

delay = []
for phase in (1, 2):
    taps = [f"clk{phase}"] + [f"clk{phase}_tap{k}" for k in range(1, 7)] + [f"clk{phase}_late"]
    for k in range(7):
        delay.append((f"Xclk{phase}_delay{k+1}", f"{taps[k+1]} {taps[k]}", "sg13g2_dlygate4sd3_1",
                      "longest kit delay cell"))
section("Clock delay", delay,
        "Seven delay cells hold each main phase about 3 ns past its clock, which sets the strobe width.")

main = []
for phase, other in ((1, 2), (2, 1)):
    main += [
        (f"Xclk{phase}_stretch", f"clk{phase}_wide_n clk{phase} clk{phase}_late", "sg13g2_nor2_1", "single load"),
        (f"Xmain{phase}_gate", f"main{phase}_raw clk{phase}_wide_n main{other}", "sg13g2_nor2_1", "cross-coupled pair"),
        (f"Xmain{phase}_buffer", f"main{phase} main{phase}_raw", "sg13g2_buf_4", "seventeen gate inputs" if phase == 1 else "fifteen gate inputs"),
        (f"Xearly{phase}_gate", f"early{phase} clk{phase} main{phase}", "sg13g2_and2_2", "three gate inputs"),
        (f"Xearly{phase}_delay", f"early{phase}_late early{phase}", "sg13g2_dlygate4sd1_1", "strobe after top-plate inverters"),
        (f"Xearly{phase}_done", f"early{phase}_done clk{phase} early{phase}_late", "sg13g2_nor2_1", "single load"),
        (f"Xmain{phase}_delay", f"main{phase}_late main{phase}", "sg13g2_dlygate4sd3_1", "longer than clock to output"),
    ]
section("Main and early phases", main,
        "Each main phase is gated by the other's buffered net, so the gap holds at every load of main1 and main2. "
        "A bank closes the loop and drives its DAC only while both its main phase and the delayed copy are high, "
        "so the equalizer is open before the loop closes and the decision registers have settled.")

regs = [
    ("Xtrack1_register", "track1_n track1 main1 track_next_n rst_n", "sg13g2_dfrbp_1", "both polarities used"),
    ("Xtrack2_register", "track2_n track2 main2 track_next_n rst_n", "sg13g2_dfrbp_1", "both polarities used"),
    ("Xhold_first", "release1 main1 rst_n rst_n", "sg13g2_dfrbpq_1", "single load"),
    ("Xhold_second", "release2 hold_raw main1 release1 rst_n", "sg13g2_dfrbp_1", "both polarities used"),
]
section("Registers", regs,
        "The track registers store the complement of track, so reset sets both to tracking. "
        "The first hold register takes rst_n as data because the kit tie cell's floating nodes "
        "stop the operating point at slow_cold.")

decisions = []
for bank, main in (("a", "main2"), ("b", "main1")):
    decisions += [
        (f"X{bank}_high_register", f"{bank}_high {bank}_high_n {main} hi rst_n", "sg13g2_dfrbp_1",
         "both polarities used"),
        (f"X{bank}_low_register", f"{bank}_low {main} lo rst_n", "sg13g2_dfrbpq_1", "two DAC gates"),
    ]
section("Decision registers", decisions,
        "Each bank loads hi and lo as its amplify phase starts and keeps them until the phase ends, "
        "so the DAC switches open with the main phase, after the sampling bank's top plates, and a "
        "decision that changes at the strobe never reaches a bank that still closes the loop. "
        "Releasing the DAC with the early phase kicked the summing node at the very edge where the "
        "other bank samples.")

def dac_selects(bank, main, track_n):
    """DAC selects of one bank from its registers, through its amplifying main phase."""
    return [
        (f"X{bank}_dac_gate", f"{bank}_dac_enable {main} {main}_late {track_n}", "sg13g2_and3_1",
         "three gate inputs"),
        (f"X{bank}_dacp_gate", f"{bank}_dacp_n {bank}_dac_enable {bank}_high", "sg13g2_nand2_1", "single load"),
        (f"X{bank}_dacp_driver", f"{bank}_dacp {bank}_dacp_n", "sg13g2_inv_1", "four switches"),
        (f"X{bank}_dacn_gate", f"{bank}_dacn_n {bank}_low {bank}_dac_enable", "sg13g2_nand2b_1", "single load"),
        (f"X{bank}_dacn_driver", f"{bank}_dacn {bank}_dacn_n", "sg13g2_inv_1", "four switches"),
        (f"X{bank}_dacz_gate", f"{bank}_dacz_n {bank}_dac_enable {bank}_low {bank}_high_n", "sg13g2_nand3_1",
         "single load"),
        (f"X{bank}_dacz_driver", f"{bank}_dacz {bank}_dacz_n", "sg13g2_inv_1", "four switches"),
    ]


bank_a = [
    ("Xa_track_gate", "a_track_n main1 track2 main2 track1", "sg13g2_a22oi_1", "driver and tie gate"),
    ("Xa_track_driver", "a_track a_track_n", "sg13g2_inv_2", "eight switches"),
    ("Xa_topvcm_gate", "a_topvcm_n early2 track1 early1", "sg13g2_a21oi_1", "single load"),
    ("Xa_topvcm_driver", "a_topvcm a_topvcm_n", "sg13g2_inv_2", "eight switches"),
    ("Xa_sample_gate", "a_sample_n main1 track2_n", "sg13g2_nand2_1", "single load"),
    ("Xa_sample_driver", "a_sample a_sample_n", "sg13g2_inv_2", "eight switches"),
    ("Xa_feedback_gate", "a_feedback_n main1 track2_n main2 track1_n", "sg13g2_a22oi_1", "single load"),
    ("Xa_feedback_driver", "a_feedback a_feedback_n", "sg13g2_inv_2", "eight switches"),
    ("Xa_amplify_gate", "a_amplify_n main2 main2_late track1_n", "sg13g2_nand3_1", "single load"),
    ("Xa_amplify_driver", "a_amplify a_amplify_n", "sg13g2_inv_2", "eight switches"),
] + dac_selects("a", "main2", "track1_n")
section("Bank A", bank_a)

bank_b = [
    ("Xb_topvcm_gate", "b_topvcm_n early1 track2 early2", "sg13g2_a21oi_1", "single load"),
    ("Xb_topvcm_driver", "b_topvcm b_topvcm_n", "sg13g2_inv_2", "eight switches"),
    ("Xb_sample_driver", "b_sample main2", "sg13g2_buf_2", "eight switches"),
    ("Xb_feedback_gate", "b_feedback_n main1 track2_n main2", "sg13g2_a21oi_1", "single load"),
    ("Xb_feedback_driver", "b_feedback b_feedback_n", "sg13g2_inv_2", "eight switches"),
    ("Xb_amplify_gate", "b_amplify_n main1 main1_late track2_n", "sg13g2_nand3_1", "single load"),
    ("Xb_amplify_driver", "b_amplify b_amplify_n", "sg13g2_inv_2", "eight switches"),
] + dac_selects("b", "main1", "track2_n")
section("Bank B", bank_b)

control = [
    ("Xtie_gate", "tie_raw a_track_n hold_raw", "sg13g2_nor2_1", "single load"),
    ("Xtie_driver", "tie tie_raw", "sg13g2_buf_2", "eight switches"),
    ("Xhold_driver", "hold hold_raw", "sg13g2_buf_2", "eight switches"),
    ("Xequalize_gate", "equalize main1 main2", "sg13g2_nor2_2", "one switch, no buffer delay"),
    ("Xpreset_driver", "preset rst", "sg13g2_buf_2", "eight switches"),
    ("Xstrobe_gate", "strobe_n main1 early1_done main2 early2_done", "sg13g2_a22oi_1", "single load"),
    ("Xstrobe_driver", "strobe strobe_n", "sg13g2_inv_4", "two comparator clocks"),
    ("Xselect_driver", "select track2", "sg13g2_buf_2", "selector switches"),
    ("Xphase1_driver", "phase1 main1", "sg13g2_buf_2", "eight switches"),
    ("Xphase2_driver", "phase2 main2", "sg13g2_buf_2", "eight switches"),
]
section("Control and strobe", control,
        "The equalizer shorts the amplifier inputs between the main phases, while neither bank closes the loop. "
        "Without it the floating inputs took up 2 to 6 mV of charge injection and drift in the gap, which the next "
        "bank carried into its residue. "
        "The strobe terms use early_done, low from the clock's rise until the early phase falls. "
        "A main phase alone would let the strobe pulse while its early phase rises. One short delay cell "
        "keeps the strobe behind the local inverters that open the top-plate PMOS devices.")

wires = []
for net in ["main1", "main2", "main1_late", "main2_late", "early1", "early2", "track1", "track1_n", "track2", "track2_n", "rst_n",
            "a_high", "a_high_n", "a_low", "b_high", "b_high_n", "b_low", "a_dac_enable", "b_dac_enable"]:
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
        import textwrap
        out += ["* " + line for line in textwrap.wrap(note, 96)]
    for name, pins, cell, comment in rs:
        full = pins if cell.startswith("cparasitic") else pins + " vddd vss"
        line = f"{name:<{w_name}}{full:<{w_pins}}{cell:<{w_cell}}"
        line = (line + (f"$ {comment}" if comment else "")).rstrip()
        out.append(line)
out += ["", ".ends phases", ""]
open("cells/phases.spice", "w").write("\n".join(out))
