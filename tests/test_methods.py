# MARS and the hybrid as surrogate methods of the flow

import numpy as np
import pytest
from scipy.stats import qmc

from mocorr.stages.fit import fit_key
from mocorr.space import Space
from mocorr.surrogates import HybridModel, ResponseModel, choose_method
from mocorr.transforms import check_menu, fit_with_menu

SPACE = Space()
MENU = check_menu({"delay_scale_ps": [20], "load_shift_ff": [0, 4], "slew_shift_ps": [0], "supply_shift_v": [0.45]})


def delay_ps(points):
    slew, load, vdd, temp = np.asarray(points).T
    return 9.0 * slew**0.25 * (load + 3.0)**0.6 * vdd**-1.5 * (1 + 0.0015 * (temp - 25.0))


def design(count, seed):
    return SPACE.from_unit(qmc.LatinHypercube(d=4, seed=seed).random(count))


def test_mars_settings_reach_the_model():
    print("checking the study's MARS settings and penalty reach the fitted model")
    points = design(80, 1)
    settings = {"mars": {"pairs": 2, "least_improvement": 0.0, "knots": 10}}
    model = ResponseModel("mars", "delay", SPACE, settings=settings).fit(points, delay_ps(points))
    assert model.model.max_pairs == 2 and model.model.knots == 10 and model.model.penalty == "dimension"
    assert len(model.model.forward_terms) <= 5
    friedman = ResponseModel("mars-friedman", "delay", SPACE, settings=settings).fit(points, delay_ps(points))
    assert friedman.model.penalty == "friedman"


def test_mars_folds_refit_from_scratch(monkeypatch):
    print("checking MARS folds fit their own basis, while Kriging folds reuse the kernel")
    points = design(60, 2)
    values = delay_ps(points)
    fitted = {"mars": ResponseModel("mars", "delay", SPACE).fit(points, values),
              "kriging": ResponseModel("kriging", "delay", SPACE, restarts=0).fit(points, values)}
    calls = []
    original = ResponseModel.refit_frozen

    def spy(self, X, y):
        calls.append(self.method)
        return original(self, X, y)
    monkeypatch.setattr(ResponseModel, "refit_frozen", spy)
    choice = choose_method(points, values, "delay", SPACE, methods=("kriging", "mars"), fitted=fitted)
    assert calls == ["kriging"] * 5
    print(f"  CV scores {choice.scores}")
    assert choice.winner == "kriging"


def test_hybrid_model_round_trip(tmp_path):
    print("checking a hybrid of fitted members predicts their weighted sum and survives save and load")
    points, held = design(70, 3), design(30, 4)
    values = delay_ps(points)
    members = {method: ResponseModel(method, "delay", SPACE, restarts=0).fit(points, values)
               for method in ("kriging", "rbf", "mars")}
    hybrid = HybridModel(members, "delay", seed=3).fit(points, values)
    weights = hybrid.weights
    print(f"  {hybrid.describe()}")
    assert min(weights.values()) >= 0 and sum(weights.values()) == pytest.approx(1.0)
    expected = sum(weight * members[name].predict(held) for name, weight in weights.items())
    assert np.allclose(hybrid.predict(held), expected)
    loaded = ResponseModel.load(hybrid.save(tmp_path / "hybrid.joblib"))
    assert np.array_equal(loaded.predict(held), hybrid.predict(held))
    copy = hybrid.refit_frozen(points[:60], values[:60])
    assert copy.weights == weights


def test_unfitted_hybrid_fails():
    print("checking an unfitted hybrid refuses to predict, describe or save")
    hybrid = HybridModel({}, "delay")
    for call in (lambda: hybrid.predict(design(3, 1)), hybrid.describe, lambda: hybrid.save("x.joblib")):
        with pytest.raises(RuntimeError):
            call()


def test_fit_with_menu_every_method():
    print("checking one response fitted by all five methods records each transform and the hybrid's weights")
    points = design(60, 5)
    models, choice, record = fit_with_menu(points, delay_ps(points), "delay",
                                           ["kriging", "rbf", "mars", "mars-friedman", "hybrid"], MENU, seed=1,
                                           restarts=0)
    for method in ("kriging", "rbf", "mars", "mars-friedman", "hybrid"):
        print(f"  {method}: CV score {choice.scores[method]:.3f}, {record[method]['describe']}")
    assert set(models) == set(choice.scores) == {"kriging", "rbf", "mars", "mars-friedman", "hybrid"}
    assert sum(record["hybrid"]["weights"].values()) == pytest.approx(1.0)
    assert record["mars"]["transform"]["load_shift_ff"] in (0.0, 4.0)


def test_fit_key_covers_method_settings():
    print("checking a change of the MARS settings changes the fit key")
    points = design(20, 6)
    values = delay_ps(points)
    one = fit_key(points, values, ["mars"], 1, MENU, "delay", {"mars": {"pairs": 9}})
    other = fit_key(points, values, ["mars"], 1, MENU, "delay", {"mars": {"pairs": 8}})
    assert one != other
    assert one == fit_key(points, values, ["mars"], 1, MENU, "delay", {"mars": {"pairs": 9}})
