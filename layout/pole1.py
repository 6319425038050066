"""pole1 layout: the first pole section (ip/pole1.spice), drawn by layout/section.py"""
from section import Section, main

# set the strips of the CMFB resistors, in nm (w = 0.35)
# Each strip of res_high_po adds about 963 Ohm of heads to its body (tt, 27 C), so the
# forty strips of a sense resistor are shorter than a fortieth of one l=2008: forty of
# 49.25 um read 1.999 MOhm as that one strip does, forty of 50.2 um 2.036 MOhm.
SENSE_STRIP = 49250     # XRS1 and XRS2, forty strips each
ZERO_STRIP = 9000       # XRZ, one strip

POLE1 = Section(
    name="pole1",
    # the cell pairs from the top: I and Q instance, units, and the I and Q nets of inp inn outp outn
    pairs=[("xgix", "xgqx", 16, ("n1qn", "n1qp", "n1ip", "n1in"), ("n1ip", "n1in", "n1qp", "n1qn")),
           ("xgi2", "xgq2", 6, ("n2in", "n2ip", "n1ip", "n1in"), ("n2qn", "n2qp", "n1qp", "n1qn")),
           ("xgi1", "xgq1", 6, ("n1in", "n1ip", "n1ip", "n1in"), ("n1qn", "n1qp", "n1qp", "n1qn"))],
    node=(("n1ip", "n1in"), ("n1qp", "n1qn")),
    # the met3 trunks out from the axis; I nets on the left, Q nets on the right
    trunks=(["vss", "vdd", "vbt", "vbc", "cmg1i", "n1ip", "n1in", "n2ip", "n2in"],
            ["vss", "vdd", "vbt", "vbc", "cmg1q", "n1qp", "n1qn", "n2qp", "n2qn"]),
    cmg=("cmg1i", "cmg1q"),
    cmo=("cmo1i", "cmo1q"),
    node_c=35350,
    lead_c=67080,
    sense=SENSE_STRIP,
    zero=ZERO_STRIP)

if __name__ == "__main__":
    main(POLE1)
