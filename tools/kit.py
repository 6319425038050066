"""Model headers of the kit for plain ngspice runs outside sign-off"""
import os
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
# the kit's ngspice settings (ngbehavior=hsa, ng_nomodcheck)
SPINIT = COMBINED.parent / "ngspice" / "spinit"
RESCAP = {"low": "low", "high": "high", "nom": "typical"}

# the sign-off corners and two headroom cases of the design aids (ss hot, ff cold);
# the crossings that make crossings runs are listed in tools/crossings.py
CORNERS = {
    "tt": ("tt", 27, 1.8, "nom"),
    "ss": ("ss", -40, 1.7, "high"),
    "ff": ("ff", 85, 1.9, "low"),
    "ss_hot": ("ss", 85, 1.7, "high"),
    "ff_cold": ("ff", -40, 1.7, "low"),
    # fast corner hot at the low supply, for the PMOS stack's headroom
    "ff_hot": ("ff", 85, 1.7, "low"),
}


def header(process, res="nom", cap=None, mismatch=False, seed=1):
    """Model includes for one process corner, as signoff loads them"""
    cap = cap or res
    switch = 1 if mismatch else 0
    lines = [f".param MC_MM_SWITCH={switch} MC_PR_SWITCH=0 corner_factor=1 "
             "process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {COMBINED}/continuous/{name}.spice")
    lines.append(f".include {COMBINED}/corners/{process}.spice")
    lines.append(f".include {COMBINED}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {COMBINED}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice")
    lines.append(f".include {COMBINED}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice")
    lines.append(f".option seed={seed}")
    return "\n".join(lines)
