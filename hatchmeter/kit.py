"""Process kit paths, corners and device limits"""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

KITS = ("ihp-sg13g2",)

PDK_NAME = "ihp-sg13g2"


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir(name: str = PDK_NAME) -> Path:
    if name not in KITS:
        raise ValueError(f"unknown kit '{name}'; allowed: {', '.join(KITS)}")
    return pdk_root() / name


def ngspice_models(name: str = PDK_NAME) -> Path:
    return kit_dir(name) / "libs.tech" / "ngspice" / "models"


def spiceinit(name: str = PDK_NAME) -> Path:
    return kit_dir(name) / "libs.tech" / "ngspice" / ".spiceinit"


def klayout_path(name: str = PDK_NAME) -> Path:
    return kit_dir(name) / "libs.tech" / "klayout"


# process corners of the HV MOS library, by section of cornerMOShv.lib
MOS_HV_LIB = "cornerMOShv.lib"
MOS_HV_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


# signed-off corners, as in signoff/odometer.limits.toml
CORNERS = {
    "tt": Corner("tt", 3.3, 27.0),
    "ss_cold": Corner("ss", 3.0, -40.0, res="wcs", cap="wcs"),
    "ff_hot": Corner("ff", 3.6, 125.0, res="bcs", cap="bcs"),
}

# thick-oxide PMOS limits from the PCell
HV_PMOS = "sg13_hv_pmos"
HV_PMOS_PCELL = "pmosHV"
HV_PMOS_MIN_L_UM = 0.45
HV_PMOS_MIN_W_UM = 0.30

# Square-law triode constants of sg13_hv_pmos at L = 0.45 um, ss, -40 C.
# Fitted to two ngspice operating points at Vsd = 0.3 V (Vsg 1.114 V and
# 1.464 V, 10 um); tests/test_sizing.py holds the fitted width against a
# fresh operating point. The gm/ID tables replace them.
HV_PMOS_SS_COLD_KP_UA_V2 = 45.8
HV_PMOS_SS_COLD_VTH_V = 0.7825

# layout pitches of one pmosHV finger at L = 0.45 um, for the floorplan aspect
HV_PMOS_FINGER_PITCH_UM = 0.83
ROW_OVERHEAD_UM = 4.0

# thick-oxide NMOS
HV_NMOS = "sg13_hv_nmos"
HV_NMOS_MIN_L_UM = 0.45

# Gate overlap capacitance on each side, in fF for each um of width: eps_ox lov / toxovo of
# sg13g2_moshv_parm.lib (PMOS lov 34.7 nm over 6.95 nm, NMOS 63.9 nm over 7.43 nm). The operating-point
# capacitances of the gm/ID tables leave it out: an AC run of one 5 um PMOS finger at tt, 27 C,
# Vsg 0.547 V gave 5.55 fF at the gate against 3.84 fF of cgg.
OVERLAP_FF_UM = {HV_NMOS: 0.297, HV_PMOS: 0.172}

# Mismatch of one device instance, from sg13g2_moshv_mismatch.lib: threshold
# in mV um and current factor in % um, over sqrt(W L), and drawn W and L in nm.
MISMATCH_VTH_MV_UM = {HV_NMOS: 7.0, HV_PMOS: 4.5}
MISMATCH_BETA_PCT_UM = {HV_NMOS: 0.5, HV_PMOS: 0.4}
MISMATCH_DL_NM = 3.0

# rppd, from resistors_mod.lib and cornerRES.lib: sheet resistance at typ,
# head resistance of each end times width, and mismatch of rsh in % um
RPPD = "rppd"
RPPD_SHEET_OHM = 260.0
RPPD_END_OHM_UM = 35.0
RPPD_MISMATCH_PCT_UM = 1.5
# body capacitance of rppd to its bulk: ca and cp of resistors_mod.lib, in aF/um2 and aF/um
RPPD_AREA_AF_UM2 = 90.0
RPPD_PERIMETER_AF_UM = 25.0

# cap_cmim: area capacitance at typ, rule MIM.g, the largest area of one device, and the smallest
# side of the kit's cmim PCell (cmim_minLW in sg13g2_tech.json)
CMIM = "cap_cmim"
CMIM_FF_UM2 = 1.5
CMIM_MAX_AREA_UM2 = 5625.0
CMIM_MIN_SIDE_UM = 1.14
