"""The harness of a configuration that lists only a drawn block (signoff/pairs.toml) takes
every other block of the core from benches/common/schematic_blocks.spice. A block added to
the core and not to that file stops the drawn bench with "unknown subckt"."""
import re
from pathlib import Path

from model.spice import joined

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "common" / "schematic_blocks.spice"
# pairs is the drawn block; the channel and the core come with the harness itself
DRAWN = {"pairs"}


def defined(path):
    return {line.split()[1].lower() for line in joined(path.read_text()) if line.lower().startswith(".subckt")}


def used(path):
    names = set()
    for line in joined(path.read_text()):
        if line[:1].lower() == "x":
            words = [w for w in line.split() if "=" not in w]
            names.add(words[-1].lower())
    return names


def included(path):
    found = set()
    for line in path.read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            found |= defined((path.parent / match.group(1)).resolve())
    return found


def test_every_core_block_has_a_schematic_in_the_drawn_harness():
    harness = {"cruvia_core", "cruvia_channel"} | included(BLOCKS) | DRAWN
    for top in ("cruvia_core", "cruvia_channel"):
        missing = used(ROOT / "spice" / f"{top}.spice") - harness
        assert not missing, f"{top} uses {sorted(missing)}, which {BLOCKS.name} does not include"


def test_a_block_left_out_is_found(tmp_path):
    blocks = tmp_path / "benches" / "common"
    blocks.mkdir(parents=True)
    text = BLOCKS.read_text().replace("../../", str(ROOT) + "/")
    (blocks / BLOCKS.name).write_text("\n".join(l for l in text.splitlines() if "span.spice" not in l))
    assert "span" not in included(blocks / BLOCKS.name)
    assert "span" in used(ROOT / "spice" / "cruvia_channel.spice")
