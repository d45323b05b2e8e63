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

    # The values go in again ahead of .end, as signoff's own do, so that they override a
    # default that the deck sets with its own .param line.
    values = [f".param {name}={value}" for name, value in (params or {}).items()]
    if values:
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
        if len(ends) != 1:
            raise MeasureError(f"{source}: {len(ends)} .end lines, expected one")
        body[ends[0]:ends[0]] = values
    return "\n".join([lines[0], header, *values, f".include {netlist}", *body]) + "\n"
