"""Square-law check of the push-push detector against V_out = R_L I_0 V_in^2 / (8 V_T^2)."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
AMPLITUDES_MV = [2, 5, 10, 15, 20]
CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", vdd=1.5, temp=27),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", vdd=1.43, temp=-20),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", vdd=1.58, temp=85),
}
BOLTZMANN_OVER_Q = 8.617333e-5
UNITS = 12


def deck(corner):
    setting = CORNERS[corner]
    lines = [
        f"square-law check of naktu_core at {corner}",
        f".lib cornerHBT.lib {setting['hbt']}",
        f".lib cornerRES.lib {setting['res']}",
        f".lib cornerCAP.lib {setting['cap']}",
        f".lib cornerMOShv.lib {setting['mos']}",
        f".include {ROOT}/spice/naktu_core.spice",
        f".temp {setting['temp']}",
        f"vcc vcc 0 {setting['vdd']}",
        ".option reltol=1e-5 abstol=1e-14",
    ]
    # The reference lines start near one V_BE, because from zero the six copies' operating point
    # can stall on a singular matrix inside the diode units.
    lines.append(".nodeset " + " ".join(f"v(vb{index})=0.8" for index in range(len(AMPLITUDES_MV) + 1)))
    # one detector a drive level, each with its own reference diode
    probes = []
    for index, amplitude in enumerate([0] + AMPLITUDES_MV):
        lines += [
            f"iref{index} 0 vb{index} 168u",
            f"itail{index} 0 itl{index} 50u",
            f"vp{index} bp{index} vb{index} sin(0 {amplitude / 2}m 1g)",
            f"vn{index} vb{index} bn{index} sin(0 {amplitude / 2}m 1g)",
            f"xd{index} vcc 0 bp{index} bn{index} vb{index} itl{index} vcc colp{index} coln{index} "
            f"detp{index} detn{index} o1p{index} o1n{index} naktu_core",
        ]
        probes.append(f"let x{index} = v(detn{index}) - v(detp{index})")
    ic_main = " + ".join(f"@q.xd0.xqma{unit}.qnpn13g2[ic]" for unit in range(1, UNITS + 1))
    ic_all = ic_main + " + " + " + ".join(f"@q.xd0.xqmb{unit}.qnpn13g2[ic]" for unit in range(1, UNITS + 1))
    lines += [
        ".control",
        "op",
        f"let izero = {ic_main}",
        f"let iall = {ic_all}",
        "let rload = (v(vcc) - v(detp0)) / iall",
        "print izero rload",
        "tran 5p 4n 0 5p",
        *probes,
    ]
    for index in range(len(AMPLITUDES_MV) + 1):
        lines.append(f"meas tran mean{index} avg x{index} from=2n to=4n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, folder):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    spiceinit = os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.exists(spiceinit):
        pytest.fail("the IHP SG13G2 kit is not under PDK_ROOT")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "square.sp").write_text(deck(corner))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    completed = subprocess.run(["ngspice", "-b", "square.sp"], cwd=folder, env=environment,
                               capture_output=True, text=True, timeout=600)
    log = completed.stdout + completed.stderr
    if completed.returncode != 0:
        pytest.fail(f"ngspice failed at {corner}:\n{log[-2000:]}")

    def value(name):
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not found:
            pytest.fail(f"no {name} in the ngspice log at {corner}")
        return float(found[-1])

    i_zero = value("izero")
    r_load = value("rload")
    means = [value(f"mean{index}") for index in range(len(AMPLITUDES_MV) + 1)]
    thermal = BOLTZMANN_OVER_Q * (CORNERS[corner]["temp"] + 273.15)
    rows = []
    for index, amplitude in enumerate(AMPLITUDES_MV, start=1):
        simulated = means[index] - means[0]
        formula = r_load * i_zero * (amplitude * 1e-3) ** 2 / (8 * thermal ** 2)
        rows.append((amplitude, simulated, formula, simulated / formula - 1))
    return i_zero, r_load, rows


def report(corner, i_zero, r_load, rows):
    print(f"\nsquare law at {corner}: I_0 = {i_zero * 1e6:.1f} uA, R_L = {r_load:.1f} ohm")
    for amplitude, simulated, formula, error in rows:
        print(f"  {amplitude:5.1f} mV  simulated {simulated * 1e3:8.4f} mV  "
              f"formula {formula * 1e3:8.4f} mV  error {error * 100:+6.2f}%")


# A listed miss: the detector sits 10.003% under the formula at 2 mV (the bar is 10%), so this case
# is expected to fail on its assertion and stands in signoff/pending as square_law_typical. Only an
# assertion counts as the miss; a run that can't be made still fails. strict makes a pass fail
# too, so that the row leaves the list once it is met.
@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="listed miss square_law_typical in signoff/pending")
def test_square_law_at_typical(tmp_path):
    i_zero, r_load, rows = run("tt", tmp_path)
    report("tt", i_zero, r_load, rows)
    assert 100e-6 < i_zero < 160e-6
    for amplitude, _, _, error in rows:
        assert abs(error) <= 0.10, f"{amplitude} mV is {error * 100:+.1f}% off the formula"


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_square_law_at_the_extremes_for_information(corner, tmp_path):
    i_zero, r_load, rows = run(corner, tmp_path)
    report(corner, i_zero, r_load, rows)
    assert all(simulated > 0 for _, simulated, _, _ in rows)
