#!/usr/bin/env python3
# types out the five leaf schematics: each device on a grid, a net label on
# every pin and its sizing reason beside it
from pathlib import Path

NMOS = ("sg13g2_pr/sg13_lv_nmos.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)})
PMOS = ("sg13g2_pr/sg13_lv_pmos.sym", {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)})
RPPD = ("sg13g2_pr/rppd.sym", {"P": (0, -30), "M": (0, 30)})
RHIGH = ("sg13g2_pr/rhigh.sym", {"P": (0, -30), "M": (0, 30)})
CMIM = ("sg13g2_pr/cap_cmim.sym", {"c0": (0, -30), "c1": (0, 30)})

HEAD = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def mos(name, kind, d, g, s, b, w, l, ng, why):
    symbol = NMOS if kind == "n" else PMOS
    attrs = f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_{'nmos' if kind == 'n' else 'pmos'} spiceprefix=X"
    return symbol, {"D": d, "G": g, "S": s, "B": b}, attrs, why


def rppd(name, p, m, body, w, l, why):
    attrs = f"name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m=1"
    return RPPD, {"P": p, "M": m}, attrs, why


def rhigh(name, p, m, body, w, l, why):
    attrs = f"name={name} w={w} l={l} model=rhigh body={body} spiceprefix=X b=0 m=1"
    return RHIGH, {"P": p, "M": m}, attrs, why


def cmim(name, top, bottom, w, l, why):
    attrs = f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X"
    return CMIM, {"c0": top, "c1": bottom}, attrs, why


def schematic(ports, devices, columns=4):
    lines = [HEAD.rstrip("\n"), "T {written by xschem/place.py} -400 -260 0 0 0.3 0.3 {}"]
    for index, (port, kind) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} -400 {-200 + 30 * index} 0 0 {{name=p{index} lab={port}}}")
    label = 0
    for index, ((symbol, pins), nets, attrs, why) in enumerate(devices):
        x = 300 * (index % columns)
        y = 220 * (index // columns)
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
        lines.append(f"T {{{why}}} {x + 40} {y - 60} 0 0 0.2 0.2 {{}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            label += 1
            flip = 1 if dx >= 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
    return "\n".join(lines) + "\n"


AI_LOAD = (
    [("vdd", "iopin"), ("vss", "iopin"), ("out_p", "iopin"), ("out_n", "iopin"),
     ("vtune", "ipin"), ("range", "ipin"), ("en", "ipin")],
    [
        mos("M2p", "n", "vdd", "g_p", "out_p", "out_p", "36u", "0.13u", 18, "follower Vgs 0.60 V or less at slow_cold, I0/2 of 0.775 mA, bulk on source"),
        mos("M2n", "n", "vdd", "g_n", "out_n", "out_n", "36u", "0.13u", 18, "follower Vgs 0.60 V or less at slow_cold, I0/2 of 0.775 mA, bulk on source"),
        cmim("Cxp", "g_p", "out_p", "13u", "13u", "250 fF gate boost keeps C_g/C low"),
        cmim("Cxn", "g_n", "out_n", "13u", "13u", "250 fF gate boost keeps C_g/C low"),
        rppd("RAp", "vdd", "mid_p", "vss", "0.5u", "128u", "range-A segment, 67 kOhm, bottom of range A"),
        rppd("RAn", "vdd", "mid_n", "vss", "0.5u", "128u", "range-A segment, 67 kOhm, bottom of range A"),
        rppd("RBp", "mid_p", "g_p", "vss", "0.5u", "20u", "range-B segment, 10.5 kOhm"),
        rppd("RBn", "mid_n", "g_n", "vss", "0.5u", "20u", "range-B segment, 10.5 kOhm"),
        mos("MSp", "p", "mid_p", "rangeb", "vdd", "vdd", "6u", "0.13u", 3, "range switch, 300 Ohm, source on vdd"),
        mos("MSn", "p", "mid_n", "rangeb", "vdd", "vdd", "6u", "0.13u", 3, "range switch, 300 Ohm, source on vdd"),
        mos("MTAp", "p", "mid_p", "ta_p", "vdd", "vdd", "3u", "0.13u", 1, "triode, top of range A at slow_hot"),
        mos("MTAn", "p", "mid_n", "ta_n", "vdd", "vdd", "3u", "0.13u", 1, "triode, top of range A at slow_hot"),
        mos("MTBp", "p", "g_p", "tb_p", "mid_p", "vdd", "12u", "0.13u", 3, "triode, 12 um lifts range B's top"),
        mos("MTBn", "p", "g_n", "tb_n", "mid_n", "vdd", "12u", "0.13u", 3, "triode, 12 um lifts range B's top"),
        rppd("RTAp", "vp", "ta_p", "vss", "0.5u", "190u", "100 kOhm lets the gate follow the channel"),
        rppd("RTAn", "vp", "ta_n", "vss", "0.5u", "190u", "100 kOhm lets the gate follow the channel"),
        rppd("RTBp", "vp", "tb_p", "vss", "0.5u", "190u", "100 kOhm lets the gate follow the channel"),
        rppd("RTBn", "vp", "tb_n", "vss", "0.5u", "190u", "100 kOhm lets the gate follow the channel"),
        cmim("CAp1", "vdd", "ta_p", "5u", "5u", "gate at the channel midpoint"),
        cmim("CAp2", "mid_p", "ta_p", "5u", "5u", "gate at the channel midpoint"),
        cmim("CAn1", "vdd", "ta_n", "5u", "5u", "gate at the channel midpoint"),
        cmim("CAn2", "mid_n", "ta_n", "5u", "5u", "gate at the channel midpoint"),
        cmim("CBp1", "mid_p", "tb_p", "5u", "5u", "gate at the channel midpoint"),
        cmim("CBp2", "g_p", "tb_p", "5u", "5u", "gate at the channel midpoint"),
        cmim("CBn1", "mid_n", "tb_n", "5u", "5u", "gate at the channel midpoint"),
        cmim("CBn2", "g_n", "tb_n", "5u", "5u", "gate at the channel midpoint"),
        mos("MD", "p", "vp", "vp", "vdd", "vdd", "2u", "0.13u", 1, "vdd-referenced replica of the triode devices"),
        mos("MV", "n", "vp", "vtune", "sv", "vss", "2u", "1u", 1, "converter, weak so the triodes stay off at vtune 0.2 V"),
        rppd("RS", "sv", "se", "vss", "0.5u", "19u", "10 kOhm, 35 uA at vtune 1.0 V at tt"),
        mos("ME", "n", "se", "en", "vss", "vss", "2u", "0.13u", 1, "converter off while en is low"),
        mos("MIp", "p", "rangeb", "range", "vdd", "vdd", "1u", "0.13u", 1, "range inverter"),
        mos("MIn", "n", "rangeb", "range", "vss", "vss", "0.5u", "0.13u", 1, "range inverter"),
    ],
)

NEGM_PAIR = (
    [("vdd", "iopin"), ("vss", "iopin"), ("out_p", "iopin"), ("out_n", "iopin"),
     ("gate_p", "iopin"), ("gate_n", "iopin"), ("tail", "iopin"), ("irep", "iopin")],
    [
        mos("M1p", "n", "out_p", "gate_p", "tail", "vss", "32u", "0.13u", 16, "32 um, less gate load, so k rises and range B keeps its top"),
        mos("M1n", "n", "out_n", "gate_n", "tail", "vss", "32u", "0.13u", 16, "32 um, less gate load, so k rises and range B keeps its top"),
        cmim("Ccp", "out_n", "gate_p", "22u", "22u", "730 fF, coupling ratio k 0.7 or more with the detector, 0.9 on the core alone"),
        cmim("Ccn", "out_p", "gate_n", "22u", "22u", "730 fF, coupling ratio k 0.7 or more with the detector, 0.9 on the core alone"),
        rppd("RGp", "gate_p", "vb", "vss", "0.5u", "11.6u", "6 kOhm, the gates settle after the kick at en"),
        rppd("RGn", "gate_n", "vb", "vss", "0.5u", "11.6u", "6 kOhm, the gates settle after the kick at en"),
        mos("M2r", "n", "vdd", "vdd", "irep", "irep", "3u", "0.13u", 2, "follower replica at one eighth"),
        rppd("RA", "vdd", "vb", "vss", "0.5u", "22u", "divider puts vb 0.34 Vgs above the replica, 3.8 kOhm source"),
        rppd("RB", "vb", "irep", "vss", "0.5u", "11.2u", "divider puts vb 0.34 Vgs above the replica, for the narrower pair's Vgs"),
        rppd("RK", "irep", "vss", "vss", "0.5u", "60u", "keeps the replica on while en is low"),
    ],
)

TAIL_MIRROR = (
    [("vdd", "iopin"), ("vss", "iopin"), ("iref", "iopin"), ("en", "ipin"), ("vctl", "ipin"),
     ("tail", "iopin"), ("bleed_p", "iopin"), ("bleed_n", "iopin"), ("irep", "iopin"),
     ("ibias_loop", "iopin"), ("ibias_buf", "iopin")],
    [
        mos("MR", "n", "iref", "iref", "vss", "vss", "8u", "4u", 4, "reference diode, stays on while en is low, long for matching"),
        mos("MS1", "n", "pmos_gate", "iref", "vss", "vss", "8u", "4u", 4, "20 uA into the pmos mirror, always on"),
        mos("MPD", "p", "pmos_gate", "pmos_gate", "vdd", "vdd", "24u", "1u", 12, "pmos mirror diode"),
        mos("MPS", "p", "bleed_sum", "pmos_gate", "vdd", "vdd", "27.4u", "1u", 12, "I0/64 into the steering node, I0 of 1.55 mA at tt by the supply table"),
        mos("MPW", "p", "tail_sum", "pmos_gate", "vdd", "vdd", "27.4u", "1u", 12, "I0/64 into the tail subtraction, as MPS"),
        mos("MPC", "p", "cascode_gate", "pmos_gate", "vdd", "vdd", "12u", "1u", 6, "10 uA cascode bias"),
        mos("MPB", "p", "bias_gate", "pmos_gate", "vdd", "vdd", "24u", "1u", 12, "20 uA into the switched loads' diode"),
        mos("MRB", "n", "bias_gate", "bias_gate", "vss", "vss", "8u", "4u", 4, "diode of the switched loads, keeps their kicks off iref"),
        mos("MPA", "p", "sense_source", "pmos_gate", "vdd", "vdd", "6u", "1u", 3, "5 uA tail sense amplifier"),
        mos("MG", "n", "bleed_sum", "vctl", "degeneration", "vss", "4u", "4u", 1, "transconductor, clipped at I0/64 by MPS"),
        rppd("RG", "degeneration", "vss", "vss", "0.5u", "8.6u", "4.5 kOhm spreads the window to 0.32 V"),
        mos("MPO", "p", "degeneration", "pmos_gate", "vdd", "vdd", "6u", "1u", 3, "5 uA lifts the window by 22 mV"),
        cmim("CB", "bleed_sum", "vss", "13u", "13u", "0.25 pF dominant pole, a vctl step settles in 11 ns"),
        mos("MSB", "n", "vdd", "bleed_sum", "bleed_gate", "bleed_gate", "16u", "0.5u", 8, "follower lifts the steering node, bulk on source"),
        mos("MKB", "n", "bleed_gate", "iref", "vss", "vss", "8u", "4u", 4, "20 uA follower sink"),
        mos("MCD", "n", "bleed_sum", "cascode_gate", "bleed_drain", "vss", "0.5u", "0.13u", 1, "cascode of the bleed diode, unit of MCBp, load budget"),
        mos("MDB", "n", "bleed_drain", "bleed_gate", "vss", "vss", "4u", "0.3u", 2, "bleed diode, I0/64 less the tail"),
        mos("MCW", "n", "tail_sum", "cascode_gate", "copy_drain", "vss", "0.5u", "0.13u", 1, "cascode of the bleed copy, unit of MCBp, load budget"),
        mos("MNW", "n", "copy_drain", "bleed_gate", "vss", "vss", "4u", "0.3u", 2, "copies the bleed for the subtraction"),
        cmim("CT", "tail_sum", "vss", "13u", "13u", "0.25 pF dominant pole, a vctl step settles in 11 ns"),
        mos("MST", "n", "vdd", "tail_sum", "tail_gate", "tail_gate", "16u", "0.5u", 8, "follower lifts the subtraction node, bulk on source"),
        mos("MKT", "n", "tail_gate", "iref", "vss", "vss", "8u", "4u", 4, "20 uA follower sink"),
        mos("MX", "n", "tail_sum", "sense_out", "tail_drain", "vss", "4u", "0.3u", 2, "holds the tail diode's drain at the tail"),
        mos("MDT", "n", "tail_drain", "tail_gate", "vss", "vss", "4u", "0.3u", 2, "tail diode, clipped at I0/64"),
        mos("MA1", "p", "sense_mirror", "tail", "sense_source", "sense_source", "4u", "1u", 2, "sense pair, tail side"),
        mos("MA2", "p", "sense_out", "tail_drain", "sense_source", "sense_source", "4u", "1u", 2, "sense pair, diode side"),
        mos("MA3", "n", "sense_mirror", "sense_mirror", "vss", "vss", "2u", "2u", 1, "sense load"),
        mos("MA4", "n", "sense_out", "sense_mirror", "vss", "vss", "2u", "2u", 1, "sense load"),
        mos("MVC", "n", "cascode_gate", "cascode_gate", "cascode_foot", "vss", "0.25u", "0.13u", 1, "cascode replica at half current, length of MCBp, load budget"),
        rppd("RVC", "cascode_foot", "vss", "vss", "0.5u", "42u", "22 kOhm puts the bleed drains near 0.22 V"),
        cmim("CV", "cascode_gate", "vss", "36u", "36u", "2 pF takes the cascodes' kick at en"),
        mos("MIP", "p", "off", "en", "vdd", "vdd", "0.5u", "0.13u", 1, "enable inverter"),
        mos("MIN", "n", "off", "en", "vss", "vss", "0.3u", "0.13u", 1, "enable inverter"),
        mos("MSO", "n", "vdd", "tail_sum", "tail_copy", "tail_copy", "16u", "0.5u", 8, "copy of MST drives MT alone, outside the loop"),
        mos("MKO", "n", "tail_copy", "iref", "vss", "vss", "8u", "4u", 4, "20 uA, copy of MKT"),
        rppd("RDL", "off", "late_rc", "vss", "0.5u", "76u", "40 kOhm, the tail starts about 4 ns after the bleed"),
        cmim("CDL", "late_rc", "vss", "8u", "8u", "0.1 pF of the delay"),
        mos("MLP", "p", "late", "late_rc", "vdd", "vdd", "0.5u", "0.13u", 1, "delay inverter"),
        mos("MLN", "n", "late", "late_rc", "vss", "vss", "0.3u", "0.13u", 1, "delay inverter"),
        mos("MMP", "p", "late_off", "late", "vdd", "vdd", "0.5u", "0.13u", 1, "delay inverter"),
        mos("MMN", "n", "late_off", "late", "vss", "vss", "0.3u", "0.13u", 1, "delay inverter"),
        mos("EPO", "n", "tail_copy", "late", "sink_gate", "vss", "4u", "0.13u", 2, "pass switch, its charge returns to the follower"),
        mos("EGO", "n", "sink_gate", "late_off", "vss", "vss", "1u", "0.13u", 1, "holds MT off until the bleed has started"),
        mos("MT", "n", "tail", "sink_gate", "vss", "vss", "256u", "0.3u", 128, "tail, 64 units of MDT"),
        mos("MSP", "n", "vdd", "bleed_sum", "bleed_copy", "bleed_copy", "16u", "0.5u", 8, "copy of MSB drives the sinks alone"),
        mos("MKP", "n", "bleed_copy", "iref", "vss", "vss", "8u", "4u", 4, "20 uA, copy of MKB"),
        mos("EPP", "n", "bleed_copy", "en", "bleed_sink", "vss", "4u", "0.13u", 2, "pass switch, its charge returns to the follower"),
        mos("EGP", "n", "bleed_sink", "off", "vss", "vss", "1u", "0.13u", 1, "holds the sinks off while en is low"),
        mos("MCBp", "n", "bleed_p", "cascode_gate", "bleed_p_drain", "vss", "16u", "0.13u", 8, "bleed cascode, 32 units of MCD, 17 fF on the output, load budget of the bleed sinks"),
        mos("MBp", "n", "bleed_p_drain", "bleed_sink", "vss", "vss", "128u", "0.3u", 64, "bleed sink, 32 units of MDB"),
        mos("ESp", "n", "bleed_p_drain", "off", "standby_p", "vss", "1u", "0.13u", 1, "standby sink on while en is low"),
        mos("MWp", "n", "standby_p", "bias_gate", "vss", "vss", "12u", "4u", 6, "30 uA keeps the follower and Cx biased"),
        mos("MCBn", "n", "bleed_n", "cascode_gate", "bleed_n_drain", "vss", "16u", "0.13u", 8, "bleed cascode, 32 units of MCD, 17 fF on the output, load budget of the bleed sinks"),
        mos("MBn", "n", "bleed_n_drain", "bleed_sink", "vss", "vss", "128u", "0.3u", 64, "bleed sink, 32 units of MDB"),
        mos("ESn", "n", "bleed_n_drain", "off", "standby_n", "vss", "1u", "0.13u", 1, "standby sink on while en is low"),
        mos("MWn", "n", "standby_n", "bias_gate", "vss", "vss", "12u", "4u", 6, "30 uA keeps the follower and Cx biased"),
        mos("MREP", "n", "replica_drain", "bias_gate", "vss", "vss", "40u", "4u", 20, "100 uA, the replica follower at one eighth"),
        mos("ES3", "n", "irep", "en", "replica_drain", "vss", "4u", "0.13u", 1, "drain switch, off while en is low"),
        mos("MBL", "n", "loop_drain", "bias_gate", "vss", "vss", "4u", "4u", 2, "10 uA for the amplitude loop"),
        mos("ES4", "n", "ibias_loop", "en", "loop_drain", "vss", "1u", "0.13u", 1, "drain switch, off while en is low"),
        mos("MBB", "n", "buffer_drain", "bias_gate", "vss", "vss", "4u", "4u", 2, "10 uA for the buffer"),
        mos("ES5", "n", "ibias_buf", "en", "buffer_drain", "vss", "1u", "0.13u", 1, "drain switch, off while en is low"),
    ],
)

AMP_LOOP = (
    [("vdd", "iopin"), ("vss", "iopin"), ("en", "ipin"), ("gate_p", "ipin"), ("gate_n", "ipin"),
     ("vctl", "opin"), ("ibias", "iopin")],
    [
        mos("MIP", "p", "off", "en", "vdd", "vdd", "0.5u", "0.13u", 1, "enable inverter"),
        mos("MIN", "n", "off", "en", "vss", "vss", "0.3u", "0.13u", 1, "enable inverter"),
        mos("MB1", "p", "ibias", "ibias", "vdd", "vdd", "8u", "2u", 1, "bias diode, 10 uA"),
        mos("MB3", "p", "late", "ibias", "vdd", "vdd", "0.8u", "2u", 1, "1 uA into the timer"),
        cmim("CD", "late", "vss", "2.6u", "2.6u", "10 fF, release about 12 ns after en, once the gates settle"),
        mos("MDZ", "n", "late", "off", "vss", "vss", "0.5u", "0.13u", 1, "resets the timer while off"),
        mos("MHP", "p", "hold", "late", "vdd", "vdd", "0.5u", "0.13u", 1, "hold is high until the release"),
        mos("MHN", "n", "hold", "late", "vss", "vss", "0.3u", "0.13u", 1, "hold is high until the release"),
        rppd("RF", "vdd", "gb", "vss", "0.5u", "216u", "112 kOhm feeds MG1 about 4 uA, always on"),
        mos("MG1", "n", "gb", "ga", "vss", "vss", "4u", "2u", 1, "its Vgs sets the release current"),
        mos("MG2", "n", "gc", "gb", "ga", "vss", "8u", "1u", 2, "drives Vgs across RS"),
        rppd("RS", "ga", "vss", "vss", "0.5u", "144u", "75 kOhm, 4.5 uA, ratio to RT sets the target"),
        mos("MG3", "p", "gc", "gc", "vdd", "vdd", "4u", "4u", 1, "mirror diode"),
        mos("MG4", "p", "sd", "gc", "vdd", "vdd", "4u", "4u", 1, "release current into the sink diode"),
        mos("MSI", "n", "sd", "sd", "vss", "vss", "4u", "25u", 1, "sink diode, a unit like the sinks"),
        mos("MDp", "n", "vdd", "gate_p", "peak", "vss", "16u", "1u", 2, "detector, 16 um2, weak inversion"),
        mos("MDn", "n", "vdd", "gate_n", "peak", "vss", "16u", "1u", 2, "detector, 16 um2, weak inversion"),
        cmim("C1", "peak", "vss", "16u", "16u", "hold 0.4 pF"),
        rppd("RTa", "peak", "half", "vss", "0.5u", "3.2u", "1.7 kOhm, search threshold half the target"),
        rppd("RTb", "half", "low", "vss", "0.5u", "3.2u", "1.7 kOhm, with RTa a 15 mV target, whose swing holds above the fold"),
        mos("MSd", "n", "low", "sd", "vss", "vss", "4u", "25u", 1, "release 4.5 uA, 100 um2, 4 mV/ns with the pair gate"),
        rhigh("RMp", "gate_p", "middle", "vss", "0.5u", "10u", "gate average, 33 kOhm, rhigh keeps its body off the gate, load budget of the detector"),
        rhigh("RMn", "gate_n", "middle", "vss", "0.5u", "10u", "gate average, 33 kOhm, rhigh keeps its body off the gate, load budget of the detector"),
        mos("MR1", "n", "vdd", "middle", "reference", "vss", "16u", "1u", 2, "reference, unit of the detector"),
        mos("MR2", "n", "vdd", "middle", "reference", "vss", "16u", "1u", 2, "reference, unit of the detector"),
        mos("MR3", "n", "vdd", "middle", "reference", "vss", "16u", "1u", 2, "reference, unit of the detector"),
        mos("MR4", "n", "vdd", "middle", "reference", "vss", "16u", "1u", 2, "reference, unit of the detector"),
        cmim("C4", "reference", "vss", "23u", "23u", "0.8 pF, twice C1 for twice the current, so both track the gates alike"),
        mos("MSr1", "n", "reference", "sd", "vss", "vss", "4u", "25u", 1, "release, unit of MSd"),
        mos("MSr2", "n", "reference", "sd", "vss", "vss", "4u", "25u", 1, "release, unit of MSd"),
        mos("MEQ", "n", "low", "hold", "reference", "vss", "8u", "0.13u", 2, "holds the inputs equal until the release"),
        mos("MHL", "n", "low", "hold", "pull", "vss", "0.3u", "4u", 1, "takes the hold down with the gates after en"),
        mos("MHR", "n", "reference", "hold", "pull", "vss", "0.6u", "4u", 2, "as MHL, twice for the reference"),
        mos("MHE", "n", "pull", "en", "vss", "vss", "2u", "0.13u", 1, "pull-downs off while en is low"),
        mos("MTA", "p", "tail", "gc", "vdd", "vdd", "32u", "4u", 1, "36 uA amplifier tail, brings vctl back fast after the search"),
        mos("MAp", "p", "mirror", "reference", "tail", "tail", "40u", "4u", 4, "input pair, 160 um2, weak inversion"),
        mos("MAn", "p", "vctl", "low", "tail", "tail", "40u", "4u", 4, "input pair, 160 um2, weak inversion"),
        mos("MMd", "n", "mirror", "mirror", "vss", "vss", "8u", "20u", 1, "mirror, 160 um2, its balance near 0.5 V lies in the vctl range"),
        mos("MMo", "n", "vctl", "mirror", "vss", "vss", "8u", "20u", 1, "mirror, 160 um2, its balance near 0.5 V lies in the vctl range"),
        rppd("R4", "vctl", "comp", "vss", "0.5u", "19.4u", "10 kOhm, zero near 30 ns"),
        cmim("C3", "comp", "vss", "45u", "45u", "3 pF, damps the envelope ring of the 32 um pair"),
        mos("MCT", "p", "ctail", "gc", "vdd", "vdd", "8u", "4u", 1, "9 uA search comparator tail, twice the slew on big"),
        mos("MC1", "p", "cdio", "half", "ctail", "ctail", "4u", "1u", 1, "search pair, 4 um2, its offset enters the swing"),
        mos("MC2", "p", "big", "reference", "ctail", "ctail", "4u", "1u", 1, "search pair, 4 um2, its offset enters the swing"),
        mos("MC3", "n", "cdio", "cdio", "vss", "vss", "2u", "2u", 1, "search mirror"),
        mos("MC4", "n", "big", "cdio", "vss", "vss", "2u", "2u", 1, "search mirror, big is low while the swing is small"),
        mos("MBZ", "n", "big", "hold", "vss", "vss", "0.5u", "0.13u", 1, "comparator reads small until the release"),
        mos("MKP", "p", "small", "gc", "vdd", "vdd", "3u", "4u", 1, "3.4 uA, second comparator stage, trips within 0.5 mV of balance with MKN"),
        mos("MKN", "n", "small", "big", "vss", "vss", "1u", "1u", 1, "1 um2, light on big so the first stage slews fast"),
        mos("MRL", "p", "rel", "hold", "vdd", "vdd", "1u", "0.13u", 1, "the stop latch sets only after the release"),
        mos("MTS", "p", "stop", "small", "rel", "vdd", "1u", "0.13u", 1, "sets stop once the swing reads above half the target"),
        mos("MTR", "n", "stop", "hold", "vss", "vss", "1u", "0.13u", 1, "stop reset while held and while en is low"),
        mos("MTK1", "p", "stopn", "stop", "vdd", "vdd", "0.5u", "0.13u", 1, "stop keeper"),
        mos("MTK2", "n", "stopn", "stop", "vss", "vss", "0.3u", "0.13u", 1, "stop keeper"),
        mos("MTK3", "p", "stop", "stopn", "vdd", "vdd", "0.3u", "1u", 1, "weak stop keeper, long so set and reset win"),
        mos("MTK4", "n", "stop", "stopn", "vss", "vss", "0.3u", "1u", 1, "weak stop keeper, long so set and reset win"),
        mos("MIK", "p", "large", "small", "vdd", "vdd", "0.5u", "0.13u", 1, "inverter, large is low while the swing reads small"),
        mos("MNK", "n", "large", "small", "vss", "vss", "0.3u", "0.13u", 1, "inverter, large is low while the swing reads small"),
        mos("MRR", "p", "rfeed", "gc", "vdd", "vdd", "1u", "4u", 1, "1.1 uA restart, a quarter of the search, 0.37 mV/ns into C3"),
        mos("MRE", "p", "rfeed2", "hold", "rfeed", "vdd", "1u", "0.13u", 1, "restart off until the release"),
        mos("MRW", "p", "vctl", "large", "rfeed2", "vdd", "1u", "0.13u", 1, "restart while the swing reads below half the target"),
        mos("MSR", "p", "sfeed", "gc", "vdd", "vdd", "4u", "4u", 1, "4.5 uA search, 1.5 mV/ns into C3, slow enough to land"),
        mos("MSE", "p", "sfeed2", "hold", "sfeed", "vdd", "1u", "0.13u", 1, "search off until the release"),
        mos("MSW", "p", "vctl", "stop", "sfeed2", "vdd", "1u", "0.13u", 1, "search off for good once stopped, 45 mV drop through R4"),
        mos("MSS", "p", "feed", "en", "vdd", "vdd", "1u", "0.13u", 1, "start level on while en is low"),
        rppd("RST", "feed", "start", "vss", "0.5u", "192u", "100 kOhm, about 6 uA"),
        rppd("RSU", "start", "foot", "vss", "0.5u", "6.4u", "3.3 kOhm, start near 0.46 V, so no burst at en with the 32 um pair"),
        mos("MST", "n", "foot", "foot", "vss", "vss", "2u", "2u", 1, "start level diode"),
        mos("MSV", "n", "vctl", "off", "start", "vss", "2u", "0.13u", 1, "vctl at the start level while en is low"),
        mos("MSC", "n", "comp", "off", "start", "vss", "2u", "0.13u", 1, "loop filter at the start level on every start"),
    ],
)

BUFFER = (
    [("vdd", "iopin"), ("vss", "iopin"), ("en", "ipin"), ("out_p", "ipin"), ("out_n", "ipin"),
     ("ibias", "iopin"), ("clk", "opin")],
    [
        mos("M1", "p", "ibias", "ibias", "vdd", "vdd", "1u", "0.5u", 1, "bias diode, 10 uA from ibias"),
        mos("M2", "p", "ibias", "en", "vdd", "vdd", "0.3u", "0.13u", 1, "bias off while en low"),
        mos("M3", "p", "tail_gate", "ibias", "vdd", "vdd", "1u", "0.5u", 1, "copies 10 uA, long l to match"),
        mos("M4", "n", "tail_gate", "tail_gate", "vss", "vss", "1u", "0.5u", 1, "tail mirror diode"),
        mos("M5", "n", "tail_gate", "enable_bar", "vss", "vss", "0.3u", "0.13u", 1, "tail gate off while en low"),
        mos("M6", "n", "tail", "tail_gate", "vss", "vss", "8u", "0.5u", 8, "eight units, triode at tt, near 55 uA"),
        mos("M7", "n", "enable_bar", "en", "vss", "vss", "0.3u", "0.13u", 1, "enable inverter, minimum"),
        mos("M8", "p", "enable_bar", "en", "vdd", "vdd", "0.6u", "0.13u", 1, "enable inverter, minimum"),
        cmim("C1", "out_p", "coupled_p", "6u", "6u", "54 fF, input under 15 fF"),
        cmim("C2", "out_n", "coupled_n", "6u", "6u", "54 fF, input under 15 fF"),
        rhigh("R1", "coupled_p", "middle_p", "vss", "0.5u", "16u", "52 kOhm, corner well below 330 MHz, rhigh keeps its body off C1, load budget of the buffer"),
        rhigh("R2", "coupled_n", "middle_n", "vss", "0.5u", "16u", "52 kOhm, corner well below 330 MHz, rhigh keeps its body off C2, load budget of the buffer"),
        rhigh("R3", "middle_p", "amplified_p", "vss", "0.5u", "19u", "52 kOhm, rhigh puts 1 fF on the pair gate where rppd put 5"),
        rhigh("R4", "middle_n", "amplified_n", "vss", "0.5u", "19u", "52 kOhm, rhigh puts 1 fF on the pair gate where rppd put 5"),
        cmim("C3", "middle_p", "vss", "10u", "10u", "150 fF, grounds the feedback midpoint"),
        cmim("C4", "middle_n", "vss", "10u", "10u", "150 fF, grounds the feedback midpoint"),
        mos("M9", "n", "amplified_p", "coupled_p", "foot", "vss", "1u", "0.13u", 1, "about 20 uA at its trip point"),
        mos("M10", "p", "amplified_p", "coupled_p", "vdd", "vdd", "2u", "0.13u", 1, "twice n width, trip near vdd/2"),
        mos("M11", "n", "amplified_n", "coupled_n", "foot", "vss", "1u", "0.13u", 1, "about 20 uA at its trip point"),
        mos("M12", "p", "amplified_n", "coupled_n", "vdd", "vdd", "2u", "0.13u", 1, "twice n width, trip near vdd/2"),
        mos("M13", "n", "foot", "en", "vss", "vss", "4u", "0.13u", 2, "foot switch, under 10 mV drop"),
        mos("M14", "p", "amplified_p", "en", "vdd", "vdd", "0.3u", "0.13u", 1, "holds output high while off"),
        mos("M15", "p", "amplified_n", "en", "vdd", "vdd", "0.3u", "0.13u", 1, "holds output high while off"),
        mos("M16", "n", "mirror", "amplified_p", "tail", "vss", "2u", "0.2u", 2, "pair, l 0.2u for matching"),
        mos("M17", "n", "pair_out", "amplified_n", "tail", "vss", "2u", "0.2u", 2, "pair, l 0.2u for matching"),
        mos("M18", "p", "mirror", "mirror", "vdd", "vdd", "2u", "0.2u", 1, "mirror load, l as the pair"),
        mos("M19", "p", "pair_out", "mirror", "vdd", "vdd", "2u", "0.2u", 1, "mirror load, l as the pair"),
        cmim("C5", "pair_out", "restored", "5u", "5u", "37 fF, drops the pair offset"),
        rhigh("R5", "restored", "clock_bar", "vss", "0.5u", "19u", "52 kOhm, self bias at trip point, rhigh for 1 fF a node"),
        mos("M20", "n", "inverter_foot", "en", "vss", "vss", "1u", "0.13u", 1, "foot switch for the inverter"),
        mos("M21", "n", "clock_bar", "restored", "inverter_foot", "vss", "0.5u", "0.13u", 1, "self biased, small load on the pair"),
        mos("M22", "p", "clock_bar", "restored", "vdd", "vdd", "1u", "0.13u", 1, "self biased, small load on the pair"),
        mos("M23", "p", "clock_bar", "en", "vdd", "vdd", "0.3u", "0.13u", 1, "holds clk low while off"),
        mos("M24", "n", "clk", "clock_bar", "vss", "vss", "0.5u", "0.13u", 1, "drives the flip-flop clock pin"),
        mos("M25", "p", "clk", "clock_bar", "vdd", "vdd", "1.3u", "0.13u", 1, "wider p centres the duty cycle"),
    ],
)

CELLS = {"ai_load": AI_LOAD, "negm_pair": NEGM_PAIR, "tail_mirror": TAIL_MIRROR,
         "amp_loop": AMP_LOOP, "buffer": BUFFER}

if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for cell, (ports, devices) in CELLS.items():
        (folder / f"{cell}.sch").write_text(schematic(ports, devices))
