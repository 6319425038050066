"""pole2 layout: the second pole section (ip/pole2.spice), drawn by layout/section.py"""
from section import Section, main
# the CMFB amplifier is ip/cmfb.spice in every section, so its strips are set once, by pole1
from pole1 import SENSE_STRIP, ZERO_STRIP

POLE2 = Section(
    name="pole2",
    # the cell pairs from the top: I and Q instance, units, and the I and Q nets of inp inn outp outn
    pairs=[("xgix", "xgqx", 16, ("n2qn", "n2qp", "n2ip", "n2in"), ("n2ip", "n2in", "n2qp", "n2qn")),
           ("xgi2", "xgq2", 3, ("n3in", "n3ip", "n2ip", "n2in"), ("n3qn", "n3qp", "n2qp", "n2qn")),
           ("xgi1", "xgq1", 3, ("n1ip", "n1in", "n2ip", "n2in"), ("n1qp", "n1qn", "n2qp", "n2qn"))],
    node=(("n2ip", "n2in"), ("n2qp", "n2qn")),
    # the met3 trunks out from the axis; I nets on the left, Q nets on the right
    trunks=(["vss", "vdd", "vbt", "vbc", "cmg2i", "n2ip", "n2in", "n1ip", "n1in", "n3ip", "n3in"],
            ["vss", "vdd", "vbt", "vbc", "cmg2q", "n2qp", "n2qn", "n1qp", "n1qn", "n3qp", "n3qn"]),
    cmg=("cmg2i", "cmg2q"),
    cmo=("cmo2i", "cmo2q"),
    node_c=38710,
    lead_c=59160,
    sense=SENSE_STRIP,
    zero=ZERO_STRIP)

if __name__ == "__main__":
    main(POLE2)
