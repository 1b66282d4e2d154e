"""Layout stage run through Magic"""

import shutil

import pytest

from hodgmcsizer import firstcut, kit
from hodgmcsizer.layout import magic

PORTS = ("inp", "inn", "outp", "outn", "vbn", "avss")


@pytest.mark.tool
def test_magic_writes_gds_and_ports(tmp_path, say):
    assert shutil.which("magic"), "magic is not on PATH"
    say(f"magic with {kit.magicrc()}")
    sizes = firstcut.first_cut().sizes

    say(f"running magic on rxlpf_gm in {tmp_path}")
    script, gds = magic.write(sizes, "sky130", tmp_path)
    say(f"wrote {script.name} and {gds.name}, {gds.stat().st_size} bytes")
    assert gds.stat().st_size > 0

    # Labels in the saved cell: "rlabel layer x0 y0 x1 y1 position name", then "port index sides"
    lines = (tmp_path / "rxlpf_gm.mag").read_text().splitlines()
    labels = {}
    for i, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0] in ("rlabel", "flabel"):
            following = lines[i + 1] if i + 1 < len(lines) else ""
            labels[tokens[-1]] = following.startswith("port ")
    say(f"labels in rxlpf_gm.mag: {', '.join(labels)}")
    for port in PORTS:
        assert labels.get(port), f"no port label {port} in rxlpf_gm.mag"
