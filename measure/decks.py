from pathlib import Path

from wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "circuits" / "lufmuxbuf.spice"
LISTED_CELLS = ("circuits/lufmuxbuf_channel.spice", "circuits/lufmuxbuf_core.spice")


def compose(source, header, netlist, params=None, replace=None):
    """A bench deck with signoff's header and cells in place of the project's cell files."""
    lines = source.read_text().splitlines()
    body = []
    dropped = 0
    for line in lines[1:]:
        if line.lower().startswith(".include circuits/"):
            name = line.split()[1]
            if name in LISTED_CELLS:
                dropped += 1
                continue
            if name != "circuits/lufmuxbuf.spice":
                raise MeasureError(f"{source}: unexpected include {name}")
            line = f".include {TOP_LEVEL}"
        body.append(line)
    if dropped == 0:
        raise MeasureError(f"{source}: includes none of the listed cells")

    if replace:
        for old, new in replace.items():
            hits = [index for index, line in enumerate(body) if line.split(";")[0].strip() == old]
            if len(hits) != 1:
                raise MeasureError(f"{source}: {len(hits)} lines read '{old}', expected one")
            body[hits[0]] = new

    # A deck's own default, such as .param lp=0, gives way to the value asked for, as in signoff.
    params = dict(params or {})
    for index, line in enumerate(body):
        fields = line.split(";")[0].replace("=", " = ").split()
        if len(fields) == 4 and fields[0].lower() == ".param" and fields[2] == "=" and fields[1] in params:
            body[index] = f".param {fields[1]}={params.pop(fields[1])}"

    text = [lines[0], header]
    for name, value in params.items():
        text.append(f".param {name}={value}")
    text.append(f".include {netlist}")
    return "\n".join(text + body) + "\n"


def lp_mode(environment):
    """lp of the row from SIGNOFF_LP, 0 (nominal) when the row sets none."""
    text = environment.get("SIGNOFF_LP", "0")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_LP = {text!r} is not a number")
    if value not in (0.0, 1.0):
        raise MeasureError(f"SIGNOFF_LP = {text!r} is neither 0 nor 1")
    return int(value)
