"""The ageing file and the stress profile: what is read, and what is refused."""

from pathlib import Path

import pytest

from aldrift.ageing import AgeingError, read_ageing, read_profile

CASES = Path(__file__).resolve().parent / "cases"
AGEING = (CASES / "ageing.toml").read_text()
PROFILE = (CASES / "library_profile.toml").read_text()


def written(tmp_path, text, name="file.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_team_file_reads():
    model = read_ageing(CASES / "ageing.toml")
    assert model.origin == "team"
    assert model.prefactor == {"pmos": 5.08, "nmos": 0.508}
    assert (model.gamma, model.n, model.eta_mV, model.avt_mV_um, model.area_ref_um2) == (3.0, 0.16, 0.3, 6.5, 0.1)
    assert "130 nm" in model.basis or "Time-Zero" in model.basis


def test_library_profile_has_the_locked_stress_times():
    profile = read_profile(CASES / "library_profile.toml")
    assert profile.times == (0.0, 3.15576e7, 9.46728e7, 3.15576e8)
    assert profile.supply == 1.2
    assert profile.default == 0.5


# refused ageing files
@pytest.mark.parametrize("origin", ["kit", "ihp-sg13g2", "nokit", ""])
def test_origin_other_than_team_refused(tmp_path, origin):
    text = AGEING.replace('origin = "team"', f'origin = "{origin}"')
    with pytest.raises(AgeingError, match="origin"):
        read_ageing(written(tmp_path, text))


@pytest.mark.parametrize("key", ["gamma", "n", "eta_mV", "avt_mV_um", "area_ref_um2"])
def test_missing_key_named(tmp_path, key):
    lines = [line for line in AGEING.splitlines() if not line.startswith(f"{key} =")]
    with pytest.raises(AgeingError, match=f"missing key {key}"):
        read_ageing(written(tmp_path, "\n".join(lines)))


def test_missing_prefactor_named(tmp_path):
    text = AGEING.replace("A = 0.508", "")
    with pytest.raises(AgeingError, match=r"\[nmos\].*missing key A"):
        read_ageing(written(tmp_path, text))


@pytest.mark.parametrize("old, new", [("gamma = 3.0", "gamma = -3.0"), ("A = 5.08", "A = -0.01"),
                                      ("n = 0.16", 'n = "0.16"'), ("eta_mV = 0.3", "eta_mV = true"),
                                      ("avt_mV_um = 6.5", "avt_mV_um = nan")])
def test_negative_or_non_numeric_refused(tmp_path, old, new):
    with pytest.raises(AgeingError, match=old.split()[0]):
        read_ageing(written(tmp_path, AGEING.replace(old, new)))


def test_unknown_key_refused(tmp_path):
    with pytest.raises(AgeingError, match="unknown keys.*delvto"):
        read_ageing(written(tmp_path, "delvto = 0.01\n" + AGEING))


def test_garbled_file_refused(tmp_path):
    with pytest.raises(AgeingError, match="not a TOML file"):
        read_ageing(written(tmp_path, AGEING.replace("gamma = 3.0", "gamma = = 3")))


def test_missing_file_refused(tmp_path):
    with pytest.raises(AgeingError, match="not found"):
        read_ageing(tmp_path / "absent.toml")


# stress profile
def test_net_without_probability_and_no_default_named(tmp_path):
    profile = read_profile(written(tmp_path, PROFILE.replace("default = 0.5", 'default = "none"')
                                   + 'n_a = 0.9\n'))
    assert profile.probability("n_a") == 0.9
    with pytest.raises(AgeingError, match="net n_b"):
        profile.probability("n_b")


def test_default_used_for_other_nets(tmp_path):
    profile = read_profile(written(tmp_path, PROFILE + "n_a = 0.9\n"))
    assert profile.probability("n_a") == 0.9
    assert profile.probability("n_b") == 0.5


def test_default_must_be_stated(tmp_path):
    with pytest.raises(AgeingError, match="missing key default"):
        read_profile(written(tmp_path, PROFILE.replace("default = 0.5", "")))


@pytest.mark.parametrize("old, new, word", [
    ("default = 0.5", "default = 1.5", "probability"),
    ("[nets]", "[nets]\nn_a = -0.1", "nets.n_a"),
    ("times_s = [0, 3.15576e7, 9.46728e7, 3.15576e8]", "times_s = [0, 9.46728e7, 3.15576e7]", "rise"),
    ("seed = 4242", "seed = 4.5", "seed"),
    ("samples = 100", "samples = 0", "samples"),
])
def test_bad_profile_refused(tmp_path, old, new, word):
    with pytest.raises(AgeingError, match=word):
        read_profile(written(tmp_path, PROFILE.replace(old, new)))


def test_garbled_profile_refused(tmp_path):
    with pytest.raises(AgeingError, match="not a TOML file"):
        read_profile(written(tmp_path, PROFILE.replace("seed = 4242", "seed 4242")))
