"""Hand values of the kit's passive devices, read from its ngspice model files."""
import re
from pathlib import Path


def section_parameter(text, section, name):
    part = text[text.index(f".LIB {section}"):]
    return float(re.search(rf"{name}\s*=\s*([0-9.eE+-]+)", part[:part.index(".ENDL")]).group(1))


def rppd_ohm(models, w_um, l_um, section="res_typ"):
    """rppd by sheet resistance times squares plus two heads: rsh * l / (w + dw) + 2 * rzspec / w."""
    models = Path(models)
    sheet = section_parameter((models / "cornerRES.lib").read_text(encoding="latin-1"), section, "rsh_rppd")
    body = (models / "resistors_mod.lib").read_text(encoding="latin-1")
    body = body[body.index(".subckt rppd"):body.index(".ends rppd")]
    width_offset = float(re.search(r"weff=w\+([0-9.eE+-]+)", body).group(1)) * 1e6
    rzspec = float(re.search(r"rzspec=([0-9.eE+-]+)", body).group(1))
    return sheet * l_um / (w_um + width_offset) + 2 * rzspec / (w_um * 1e-6)


def cmim_farad(models, w_um, l_um, section="cap_typ"):
    """cap_cmim by area and perimeter, and its series resistance in ohm."""
    models = Path(models)
    area = section_parameter((models / "cornerCAP.lib").read_text(encoding="latin-1"), section, "cap_carea")
    body = (models / "capacitors_mod.lib").read_text(encoding="latin-1")
    perimeter = float(re.search(r"model cmim_core C \(.*CJSW=([0-9.eE+-]+)", body).group(1))
    series = float(re.search(r"R1 PLUS 1 r=([0-9.]+)m", body).group(1)) * 1e-3
    return area * w_um * l_um + perimeter * 2 * (w_um + l_um), series
