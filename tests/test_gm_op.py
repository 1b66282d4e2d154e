"""Operating point of rxlpf_gm against the hand calculation"""

import shutil

import pytest

from hodgmcsizer import firstcut, kit, sizes, spec
from hodgmcsizer.benches import gm as unit_bench
from hodgmcsizer.cells import gm as unit_cell


@pytest.mark.tool
def test_op_matches_hand_calculation(tmp_path, spec_path, say):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    say(f"models {kit.spice_lib()}")

    # First cut from the spec
    design = spec.load(spec_path)
    calc = firstcut.from_spec(design)
    schematic = tmp_path / "rxlpf_gm.spice"
    schematic.write_text(unit_cell.gm_schematic(calc.sizes))

    say(f"running ngspice gm_op in {tmp_path}, iref {calc.id * 1e6:.3f} uA, vcm {design.input_cm_v} V")
    f = unit_bench.gm_op(calc.sizes, schematic, tmp_path / "gm_op", iref=calc.id, vcm=design.input_cm_v)
    say(f"pair gm {f['gm_pair'] * 1e6:.2f} uS, gmb {f['gmb_pair'] * 1e6:.2f} uS, ID {f['id_pair'] * 1e6:.3f} uA, "
        f"gm/ID {f['gm_pair'] / f['id_pair']:.2f} /V, tail VDS {f['vds_tail']:.4f} V, "
        f"unit Gm {f['gm_cell'] * 1e6:.2f} uS")

    # Second estimate from the run's gm and gmb and the fitted R
    r = firstcut.resistance(calc.sizes)
    gm, gmb = f["gm_pair"], f["gmb_pair"]
    estimate = gm / (2 + (gm + gmb) * r)
    say(f"gm/(2 + (gm + gmb) R) = {estimate * 1e6:.2f} uS with R {r / 1e3:.2f} kOhm; "
        f"hand calculation gm {calc.gm * 1e6:.2f} uS, ID {calc.id * 1e6:.3f} uA, Gm {design.unit_gm * 1e6:.2f} uS")

    assert f["gm_cell"] > 0
    assert gm / f["id_pair"] == pytest.approx(calc.gm_over_id, rel=0.05)
    assert f["id_pair"] == pytest.approx(calc.id, rel=0.10)
    assert gm == pytest.approx(calc.gm, rel=0.12)
    assert f["gm_cell"] == pytest.approx(design.unit_gm, rel=0.10)
    assert estimate == pytest.approx(f["gm_cell"], rel=0.03)


@pytest.mark.tool
def test_extracted_gm_matches_schematic(tmp_path, spec_path, say):
    # Reads the layout that 'make rxlpf' built under build/rxlpf
    root = spec_path.parents[1]
    sizes_path = root / "build" / "rxlpf" / "sizing.json"
    assert sizes_path.is_file(), "run 'make rxlpf' first"
    gm = sizes.load(sizes_path)
    extra = sizes.load_extra(sizes_path)
    schematic = tmp_path / "rxlpf_gm.spice"
    schematic.write_text(unit_cell.gm_schematic(gm))

    say("running gm_op on the schematic and on the extracted netlist")
    plain, laid = unit_bench.gm_op_both(gm, schematic, str(root / "signoff" / "rxlpf.toml"), tmp_path,
                                        iref=extra["tail_reference_a"], vcm=extra["input_cm_v"])
    say(f"unit Gm {plain['gm_cell'] * 1e6:.2f} uS schematic, {laid['gm_cell'] * 1e6:.2f} uS extracted")
    assert laid["gm_cell"] == pytest.approx(plain["gm_cell"], rel=0.02)
    assert laid["vds_tail"] == pytest.approx(plain["vds_tail"], abs=0.005)
