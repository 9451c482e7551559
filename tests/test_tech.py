import os
import shutil
from pathlib import Path

import pytest

from hasmo.layout import tech as techmod
from hasmo.layout.tech import KitError, Tech, parse_gds_layers, parse_magic_rules, parse_rule_messages


def fake_kit(tmp_path, edit=None):
    real = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"
    files = ["klayout/drc/sky130A_mr.drc", "klayout/drc/sky130A.lydrc", "magic/sky130A.tech"]
    for name in files:
        target = tmp_path / "sky130A" / "libs.tech" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(real / name, target)
        if edit:
            target.write_text(edit(name, target.read_text(errors="replace")))
    return tmp_path


def test_rule_values_from_the_kit():
    t = Tech()
    assert t.rule("poly.1a") == 0.15
    assert t.rule("poly.2") == 0.21
    assert t.rule("li.6") == 0.0561
    assert t.rule("licon.5c") == 0.06
    assert t.nm("capm.3") == 140
    assert t.layers["m1"] == (68, 20)
    assert t.layers["m2.text"] == (69, 5)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Tech("nokit")


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        Tech()


def test_missing_deck_fails(tmp_path, monkeypatch):
    root = fake_kit(tmp_path)
    (root / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc").unlink()
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(KitError, match="sky130A.lydrc"):
        Tech()


def test_rule_missing_from_every_deck_fails(tmp_path, monkeypatch):
    def drop(name, text):
        return "\n".join(line for line in text.splitlines() if "poly.7" not in line)
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, drop)))
    with pytest.raises(KitError, match="poly.7"):
        Tech()


def test_magic_file_without_gds_style_fails(tmp_path, monkeypatch):
    def cut(name, text):
        return text.replace("\ncifoutput", "\ncif_removed") if name.endswith(".tech") else text
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, cut)))
    with pytest.raises(KitError, match="cifoutput"):
        Tech()


def test_parse_rule_messages():
    text = '''x.output("poly.1a", "poly.1a : min. poly width : 0.15um")
y.output("li.6", "li.6 : min. li area : 0.0561um²")
z.output("poly.1a", "poly.1a : min. poly width : 0.30um")
w.output("m1.x", "floating met1, must interact with via1")'''
    found = parse_rule_messages(text)
    assert found == {"poly.1a": 0.15, "li.6": 0.0561}


def test_parse_magic_rules_joins_continued_lines():
    text = '''tech
end
drc
 surround ndc/a *ndiff,nfet 60 directional \\
\t"N-diffusion overlap of N-diffusion contact < %d in one direction (licon.5c)"
 spacing pc allpdifflv 235 touching_illegal \\
\t"poly contact spacing to P-diffusion < %d (licon.9 + psdm.5a)"
end
'''
    assert parse_magic_rules(text) == {"licon.5c": 0.06, "licon.9 + psdm.5a": 0.235}


def test_parse_gds_layers_takes_the_first_style():
    text = '''tech
end
cifoutput
style gdsii
 layer MET1 allm1
\tcalma 68 20
 templayer TMP allm1
\tcalma 1 1
style other
 layer MET1 allm1
\tcalma 99 99
end
'''
    assert parse_gds_layers(text) == {"MET1": (68, 20)}


@pytest.fixture(autouse=True)
def fresh_cache():
    techmod.tech.cache_clear()
    yield
    techmod.tech.cache_clear()
