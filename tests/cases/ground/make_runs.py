# ---------------------------------------------------------------------------------------------
# make_runs.py: run folders of make ground, written for the tests
# ---------------------------------------------------------------------------------------------
import os
import shutil

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
NGSPICE_NOISE = """
Note: No compatibility mode selected!

Circuit: * run at tt, 1.2 v, 25 c

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 241
iref_compliance_v   =  8.604662e-01
"""


def run_log(iso, rl, lead=None, rise=24.5, edit=None):
    lines = [NGSPICE_NOISE,
             f"rl_rf_db            =  {rl:.6e} at=  6.000000e+09",
             f"iso_lo_rf_db        =  {iso:.6e} at=  7.850000e+09",
             "iref_pin_v = 0.566127",
             "iref_compliance_v = 0.860466"]
    if lead is not None:
        lines += [f"vss_rise_mv = {rise:g}", f"lead_ph = {lead[0]:g}", f"lead_ohm = {lead[1]:g}",
                  f"n_leads = {lead[2]:g}"]
    lines.append("Note: Simulation executed from .control section")
    text = "\n".join(lines) + "\n"
    return edit(text) if edit else text


def write(root, name, figures, lead=None, status=0, corners=None, unfinished=(), edit=None,
          command_lead=None, out=None):
    """One run folder, written afresh: figures is {corner: (iso_db, rl_db)}; lead is (pH, ohm, n) or None for
    the ideal ground; unfinished corners get a run.log and no post.log; edit rewrites one
    corner's run.log, given as (corner, function)."""
    folder = os.path.join(root, name)
    corners = corners or CORNERS
    bench = "sp" if lead is None else "ground"
    command = (f"signoff sim signoff/jeldix.toml {bench} --corner {','.join(corners)} "
               "--samples 0 -j 2")
    asked = command_lead or lead
    if asked is not None:
        command += f" --at lead_ph={asked[0]:g} --at lead_ohm={asked[1]:g} --at n_leads={asked[2]:g}"
    command += f" --out {out or folder}"
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, "command"), "w") as f:
        f.write(command + "\n")
    with open(os.path.join(folder, "status"), "w") as f:
        f.write(f"{status}\n")
    for corner, (iso, rl) in figures.items():
        sub = corner
        if lead is not None:
            sub += f"_lead_ohm_{asked[1]:.1f}_lead_ph_{asked[0]:.1f}_n_leads_{asked[2]:.1f}"
        path = os.path.join(folder, "spec", bench, sub)
        os.makedirs(path, exist_ok=True)
        fix = edit[1] if edit and edit[0] == corner else None
        with open(os.path.join(path, "run.log"), "w") as f:
            f.write(run_log(iso, rl, lead, edit=fix))
        if corner not in unfinished:
            open(os.path.join(path, "post.log"), "w").close()
    return folder


def flat(iso, rl, **at):
    """The same figures at every corner, except those named in at: {corner: (iso, rl)}."""
    return {c: at.get(c, (iso, rl)) for c in CORNERS}
