import re
from pathlib import Path

from .params import BANDS

RTL = Path(__file__).resolve().parent.parent / "rtl" / "pll_ctrl.sv"


def pw_table(path=RTL):
    """Reset values of PW_TABLE as pll_ctrl holds them."""
    text = Path(path).read_text()
    match = re.search(r"localparam\b[^;]*\bPW_TABLE\b[^=]*=\s*'?\{([^}]*)\}", text)
    if match:
        values = [int(word.split("'d")[-1].split("'h")[-1], 16 if "'h" in word else 10)
                  for word in match.group(1).replace("\n", " ").split(",")]
    else:
        match = re.search(r"pw_table\[i\]\s*<=\s*4'd(\d+)", text)
        if not match:
            raise ValueError(f"{path}: no PW_TABLE reset values found")
        values = [int(match.group(1))] * BANDS
    if len(values) != BANDS or not all(0 <= value < 16 for value in values):
        raise ValueError(f"{path}: PW_TABLE must hold {BANDS} codes of 0 to 15")
    return values


def reset_code(name, path=RTL):
    """A register's reset value as a localparam of pll_ctrl."""
    match = re.search(rf"localparam\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*\d+'d(\d+)\s*;", Path(path).read_text())
    if not match:
        raise ValueError(f"{path}: no reset value of {name} found")
    return int(match.group(1))
