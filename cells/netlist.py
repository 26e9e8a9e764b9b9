"""MOS instance lines with the junction geometry typed out, for the cell scripts."""

from pathlib import Path


def number(value):
    return ("%.4f" % value).rstrip("0").rstrip(".")


def mos(name, drain, gate, source, body, device, length, width, m=1, note=None):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    line = ("x%s %s %s %s %s sky130_fd_pr__%s l=%s w=%s nf=1 m=%d mult=%d ad=%s as=%s pd=%s ps=%s"
            % (name, drain, gate, source, body, device, number(length), number(width), m,
               m, number(area), number(area), number(perimeter), number(perimeter)))
    if note:
        line += " $ " + note
    return line


def inverter(name, i, o, note="l=0.5 keeps leakage near 1 na at ff_hot under pd"):
    """A CMOS inverter from i to o, long against leakage."""
    return [mos(name + "n", o, i, "VSS", "VSS", "nfet_01v8", 0.5, 0.42, note=note),
            mos(name + "p", o, i, "VDD", "VDD", "pfet_01v8", 0.5, 0.84)]


def write(script, lines):
    """Writes lines to the .spice file beside script, after the line that names the script;
    a leakage note on a repeated device line is kept only the first time."""
    script = Path(script)
    seen = False
    for index, line in enumerate(lines):
        if "keeps leakage" in line:
            if seen:
                lines[index] = line.split(" $ ")[0]
            seen = True
    text = "\n".join([f"* typed out by cells/{script.name}"] + lines) + "\n"
    script.with_suffix(".spice").write_text(text)
