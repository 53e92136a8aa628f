"""Small extracted netlists of the two banks, written as Magic writes them with wire resistance.

Every figure that they hold is known by hand:
  cascode bank: each D net has 30 aF to VDD, 20 aF to VBC and 10 aF to its S net, so the
  followers' wiring to the drains is 34 x 60 aF = 2.04 fF; VBC has 0.5 fF and 0.25 fF to VSS;
  each S net has 0.1 fF to VSS. Each cascode source reaches its S pin through 10 Ohm and then
  two 20 Ohm in parallel, 20 Ohm, except where wire_ohm names another value.
  switch bank: each D net has 0.4 fF to VSS and 15 aF to its SN net, and OUTP has 10 fF to VSS,
  so the wiring on OUTP and the drains is 13.6 + 0.51 + 10 = 24.11 fF, 0.51 fF of it from the
  OFF gates. Unit u's ON switch reaches the OUTP pin through a chain of u + 1 resistors of 2 Ohm,
  2 (u + 1) Ohm, so the thermometer units spread by 60 Ohm.
"""

UNITS = 34


def cascode_bank(wire_ohm=None, follower_extra=None, vbc_vss="0.5f"):
    wire_ohm = wire_ohm or {}
    lines = ["* dac_cascode_bank, extracted by Magic",
             ".subckt dac_cascode_bank VDD VSS VBC " + " ".join(f"S{u}" for u in range(UNITS))
             + " " + " ".join(f"D{u}" for u in range(UNITS))]
    for unit in range(UNITS):
        lines.append(f"X{unit} D{unit}__label{unit}xt0 VBC__label99xt{unit} S{unit}__label{unit}xt0 "
                     f"VDD__label98xt0 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u")
    lines.append("X90 VDD__label98xt1 VBC__label99xt90 VDD__label98xt2 VDD__label98xt0 sg13_hv_pmos "
                 "w=0.5u l=1u")
    for unit in range(UNITS):
        ohm = wire_ohm.get(unit, 20.0)
        lines.append(f"Rw{unit}a S{unit} S{unit}__label{unit}xn1 {ohm / 2:g}")
        lines.append(f"Rw{unit}b S{unit}__label{unit}xn1 S{unit}__label{unit}xt0 {ohm:g}")
        lines.append(f"Rw{unit}c S{unit}__label{unit}xn1 S{unit}__label{unit}xt0 {ohm:g}")
    for unit in range(UNITS):
        lines.append(f"Cd{unit}a D{unit}__label{unit}xt0 VDD 30a")
        lines.append(f"Cd{unit}b VBC__label99xt{unit} D{unit} 20a")
        lines.append(f"Cd{unit}c S{unit}__label{unit}xn1 D{unit}__label{unit}xt0 10a")
        lines.append(f"Cs{unit} S{unit} VSS 0.1f")
    lines.append(f"Cv1 VBC VSS {vbc_vss}")
    lines.append("Cv2 VSS VBC__label99xt3 0.25f")
    lines.append("Cv3 VBC VDD 95f")
    if follower_extra:
        lines.append(f"Cx D5 VDD {follower_extra}")
    lines.append(".ends dac_cascode_bank")
    return "\n".join(lines) + "\n"


def switch_bank(chain_ohm=2.0, last_extra=0.0):
    lines = ["* dac_switch_bank, extracted by Magic",
             ".subckt dac_switch_bank VDDQ VSS OUTP OUTN "
             + " ".join(f"D{u}" for u in range(UNITS)) + " "
             + " ".join(f"SP{u}" for u in range(UNITS)) + " "
             + " ".join(f"SN{u}" for u in range(UNITS))]
    for unit in range(UNITS):
        lines.append(f"X{2 * unit} D{unit}__label1xt{unit} SP{unit}__label2xt0 OUTP__label3xt{unit} "
                     f"VDDQ sg13_hv_pmos w=0.3u l=0.4u")
        lines.append(f"X{2 * unit + 1} OUTN SN{unit} D{unit}__label1xt{unit} VDDQ sg13_hv_pmos "
                     f"w=0.3u l=0.4u")
    previous = "OUTP"
    for unit in range(UNITS):
        ohm = chain_ohm + (last_extra if unit == UNITS - 1 else 0.0)
        lines.append(f"Rw{unit} {previous} OUTP__label3xt{unit} {ohm:g}")
        previous = f"OUTP__label3xt{unit}"
    for unit in range(UNITS):
        lines.append(f"Cd{unit} D{unit}__label1xt{unit} VSS 0.4f")
        lines.append(f"Cg{unit} SN{unit} D{unit} 15a")
        lines.append(f"Cp{unit} SP{unit} VSS 1f")
    lines.append("Co1 OUTP VSS 10f")
    lines.append("Co2 OUTN VSS 10f")
    lines.append("Co3 VDDQ VSS 20f")
    lines.append(".ends dac_switch_bank")
    return "\n".join(lines) + "\n"
