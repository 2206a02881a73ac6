"""Rule, layer and limit lookups of orctile.tech against the kit's own files, and the errors for a broken kit.

Rule names follow "SG13G2 Open Source Layout Rules" (M1.b in section 5.16, MIM.c in section 6.11). Expected
values are read in each test from the kit's sg13g2_tech.json and layer properties, never retyped.
"""
import json
import xml.etree.ElementTree as ET

import pytest

from orctile.tech import KIT, LAYER_PROPS, TECH_JSON, KitError, Tech, kit_root


@pytest.fixture(scope="module")
def tech():
    return Tech()


@pytest.fixture(scope="module")
def params():
    return json.loads((kit_root() / TECH_JSON).read_text())["techParams"]


@pytest.fixture(scope="module")
def lyp_layers():
    """{'Metal1.drawing': (8, 0), ...} parsed from the kit's layer properties with an XML parser."""
    layers = {}
    for props in ET.parse(kit_root() / LAYER_PROPS).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


def test_rule_m1_b_is_the_json_value(tech, params):
    assert tech.rule("M1.b") == params["M1_b"]


def test_rule_gat_a3_is_the_json_value(tech, params):
    assert tech.rule("Gat.a3") == params["Gat_a3"]


def test_rule_name_spelled_otherwise_in_json_is_found_case_insensitively(tech, params):
    assert "MIM_c" not in params  # the JSON spells it Mim_c
    key = next(k for k in params if k.lower() == "mim_c")
    assert tech.rule("MIM.c") == params[key]


def test_rule_name_in_lower_case_is_found(tech, params):
    assert tech.rule("m1.b") == params["M1_b"]


def test_layer_metal1_drawing_matches_layer_properties(tech, lyp_layers):
    assert tech.layer("Metal1") == lyp_layers["Metal1.drawing"]


def test_layer_metal1_text_matches_layer_properties(tech, lyp_layers):
    assert tech.layer("Metal1", "text") == lyp_layers["Metal1.text"]


def test_unknown_layer_raises_naming_it(tech):
    with pytest.raises(KitError, match="Metal1.nopurpose"):
        tech.layer("Metal1", "nopurpose")


def test_limit_applies_si_suffix(tech, params):
    text = params["nmosHV_minL"]
    assert text.endswith("u")
    assert tech.limit("nmosHV_minL") == pytest.approx(float(text[:-1]) * 1e-6, rel=1e-12)


def test_snap_up_goes_to_next_grid_point(tech, params):
    g = params["grid"]
    assert tech.snap(36.2 * g) == pytest.approx(37 * g, abs=1e-9)


def test_snap_down_goes_to_grid_point_below(tech, params):
    g = params["grid"]
    assert tech.snap(36.8 * g, up=False) == pytest.approx(36 * g, abs=1e-9)


def test_snap_keeps_a_value_on_the_grid(tech, params):
    g = params["grid"]
    assert tech.snap(30 * g) == pytest.approx(30 * g, abs=1e-9)
    assert tech.snap(30 * g, up=False) == pytest.approx(30 * g, abs=1e-9)


def test_unsupported_kit_name_raises():
    with pytest.raises(KitError, match="nokit"):
        Tech(kit="nokit")


def test_pdk_root_unset_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Tech()


def test_empty_pdk_root_names_missing_kit_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as err:
        Tech()
    assert str(tmp_path / KIT) in str(err.value)
    assert "missing" in str(err.value)


def test_kit_folder_without_tech_json_names_that_file(tmp_path):
    (tmp_path / KIT).mkdir()
    with pytest.raises(KitError) as err:
        Tech(pdk_root=str(tmp_path))
    assert "sg13g2_tech.json" in str(err.value)
    assert "missing" in str(err.value)


def _kit_with_tech_json(tmp_path, content: bytes):
    path = tmp_path / KIT / TECH_JSON
    path.parent.mkdir(parents=True)
    path.write_bytes(content)
    return str(tmp_path)


def test_truncated_tech_json_raises_naming_the_file(tmp_path):
    root = _kit_with_tech_json(tmp_path, b'{"techParams": {"M1_b": 0.1')
    with pytest.raises(KitError, match="sg13g2_tech.json"):
        Tech(pdk_root=root)


def test_tech_json_of_binary_garbage_raises_kit_error(tmp_path):
    root = _kit_with_tech_json(tmp_path, b"\xff\xfe\x00\x9c garbage")
    with pytest.raises(KitError, match="sg13g2_tech.json"):
        Tech(pdk_root=root)


def test_unknown_rule_raises_naming_it(tech):
    with pytest.raises(KitError, match=r"M1\.zz"):
        tech.rule("M1.zz")


def test_non_number_rule_raises(tech, params):
    assert isinstance(params["techName"], str)
    with pytest.raises(KitError, match="not a number"):
        tech.rule("techName")
