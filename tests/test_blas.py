# One BLAS thread for small fits

import scipy.linalg  # noqa: F401, loads scipy's BLAS before the controller scans
from threadpoolctl import threadpool_info, threadpool_limits

from mocorr import blas


def blas_threads():
    return {entry["filepath"]: entry["num_threads"] for entry in threadpool_info() if entry["user_api"] == "blas"}


def test_one_thread_holds_every_blas_and_restores_it():
    # start from two threads, so that the check can fail where the environment already sets one
    with threadpool_limits(limits=2, user_api="blas"):
        before = blas_threads()
        print(f"checking one BLAS thread inside the context, {len(before)} BLAS libraries loaded: {before}")
        assert before and set(before.values()) == {2}
        with blas.one_thread():
            inside = blas_threads()
        print(f"  inside {inside}, after {blas_threads()}")
        assert set(inside) == set(before) and set(inside.values()) == {1}
        assert blas_threads() == before


def test_one_thread_scans_once(monkeypatch):
    print("checking that the libraries are scanned at the first call only")
    scans = []
    real = blas.ThreadpoolController

    def counted():
        scans.append(1)
        return real()
    monkeypatch.setattr(blas, "_controller", None)
    monkeypatch.setattr(blas, "ThreadpoolController", counted)
    for _ in range(3):
        with blas.one_thread():
            pass
    assert len(scans) == 1
