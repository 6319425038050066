"""pole3 layout: the third pole section (ip/pole3.spice), drawn by layout/section.py"""
from section import Section, main
# the CMFB amplifier is ip/cmfb.spice in every section, so its strips are set once, by pole1
from pole1 import SENSE_STRIP, ZERO_STRIP

POLE3 = Section(
    name="pole3",
    # the cell pairs from the top: I and Q instance, units, and the I and Q nets of inp inn outp outn
    pairs=[("xgix", "xgqx", 16, ("n3qn", "n3qp", "n3ip", "n3in"), ("n3ip", "n3in", "n3qp", "n3qn")),
           ("xgi2", "xgq2", 6, ("n3in", "n3ip", "n3ip", "n3in"), ("n3qn", "n3qp", "n3qp", "n3qn")),
           ("xgi1", "xgq1", 6, ("n2ip", "n2in", "n3ip", "n3in"), ("n2qp", "n2qn", "n3qp", "n3qn"))],
    node=(("n3ip", "n3in"), ("n3qp", "n3qn")),
    # the met3 trunks out from the axis; I nets on the left, Q nets on the right
    trunks=(["vss", "vdd", "vbt", "vbc", "cmg3i", "n3ip", "n3in", "n2ip", "n2in"],
            ["vss", "vdd", "vbt", "vbc", "cmg3q", "n3qp", "n3qn", "n2qp", "n2qn"]),
    cmg=("cmg3i", "cmg3q"),
    cmo=("cmo3i", "cmo3q"),
    node_c=38800,
    lead_c=59160,
    sense=SENSE_STRIP,
    zero=ZERO_STRIP)

if __name__ == "__main__":
    main(POLE3)
