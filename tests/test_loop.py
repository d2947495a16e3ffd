"""Loop bench helpers"""
from pathlib import Path

import numpy as np
import pytest

from clamon import ROOT
from clamon.bench_loop import DIVIDER_HIGH, DIVIDER_LOW, divider_start, search_deck, whole_deck
from clamon.blocks import edge_frequency, first_steady_edge
from clamon.corner import Corner

PERIOD = 4e-9


def test_first_steady_edge_known_answer():
    edges = np.array([1.966, 1.966 + 4.0, 1.966 + 8.0]) * 1e-9
    assert first_steady_edge(edges, PERIOD, 0.5e-9) == pytest.approx(1.966e-9)


def test_first_steady_edge_skips_a_start_glitch():
    edges = np.array([0.002, 6.43, 10.43]) * 1e-9
    assert first_steady_edge(edges, PERIOD, 0.5e-9) == pytest.approx(6.43e-9)


def test_first_steady_edge_rejects_twice_the_period():
    edges = np.array([2.0, 6.0]) * 1e-9
    with pytest.raises(ValueError, match="not one period"):
        first_steady_edge(edges, 2 * PERIOD, 0.5e-9)
    with pytest.raises(ValueError, match="not one period"):
        first_steady_edge(edges, PERIOD / 2, 0.5e-9)


def test_first_steady_edge_rejects_a_late_or_early_second_edge():
    # 1% of a period is 40 ps
    assert first_steady_edge(np.array([2.0, 6.039]) * 1e-9, PERIOD, 0.5e-9) == pytest.approx(2e-9)
    for second in (6.041, 5.959):
        with pytest.raises(ValueError):
            first_steady_edge(np.array([2.0, second]) * 1e-9, PERIOD, 0.5e-9)


def test_first_steady_edge_rejects_bad_input():
    with pytest.raises(ValueError, match="need two"):
        first_steady_edge(np.array([2e-9]), PERIOD, 0.5e-9)
    with pytest.raises(ValueError, match="need two"):
        first_steady_edge(np.array([0.1e-9, 2e-9]), PERIOD, 0.5e-9)
    with pytest.raises(ValueError):
        first_steady_edge(np.array([6e-9, 2e-9]), PERIOD, 0.5e-9)
    with pytest.raises(ValueError):
        first_steady_edge(np.array([2e-9, np.nan]), PERIOD, 0.5e-9)
    with pytest.raises(ValueError):
        first_steady_edge(np.array([2e-9, 6e-9]), -PERIOD, 0.5e-9)


def test_divider_start_sets_each_node_once():
    conditions = []
    for line in divider_start(0.7, "xip.xdivider.").splitlines():
        assert line.startswith(".ic ")
        conditions += line.split()[1:]
    levels = dict(condition.split("=") for condition in conditions)
    assert len(levels) == len(conditions) == len(DIVIDER_HIGH) + len(DIVIDER_LOW)
    assert levels["v(xip.xdivider.f2)"] == "0.7" and levels["v(xip.xdivider.f1)"] == "0"
    assert sorted(levels.values()).count("0.7") == len(DIVIDER_HIGH)


def test_divider_start_names_divider_nodes():
    # Every node must exist in its cell, because a condition on an unknown node does nothing
    words = {cell: set((ROOT / "build" / "cells" / f"{cell}.spice").read_text().split())
             for cell in ("tspc23", "div_logic")}
    words["divider"] = set((ROOT / "spice" / "divider.spice").read_text().split())
    for node in DIVIDER_HIGH + DIVIDER_LOW:
        instance, _, name = node.rpartition(".")
        cell = {"": "divider", "xlogic": "div_logic"}.get(instance, "tspc23")
        assert name in words[cell], node


def test_decks_fill_completely():
    corner = Corner("tt", "", 0.7, 25, 1, 1, Path("header.spice"), Path("cells.spice"), Path("."))
    search = search_deck(corner, 14, 0.35, 2.5e-9)
    assert ".tran 2e-12 2.500000e-09 0 2e-12 uic" in search
    assert "Vc14 c14_src 0 0\n" in search and "Vc15 c15_src 0 0.7\n" in search
    assert "Vn2 n2_src 0 0.7\n" in search and "Vn0 n0_src 0 0\n" in search
    whole = whole_deck(corner, 14, 4, 0.35, 6.5e-9, 2.5e-12, "pwl(0 0 1n 0.7)", 0, 0, ["v(div_clk)"],
                       ".ic v(xip.vz)=0.35")
    assert ".tran 2.5e-12 6.500000e-09 0 2.5e-12 uic" in whole
    assert "@" not in search + whole

    # Trim code 4 sets t2 alone
    for bit, level in enumerate(("0", "0", "0.7", "0")):
        assert f"Vt{bit} t{bit}_src 0 {level}\n" in whole
    fast = whole_deck(corner, 14, 8, 0.35, 6.5e-9, 2.5e-12, "pwl(0 0 1n 0.7)", 0, 0, ["v(div_clk)"], "")
    assert "Vt3 t3_src 0 0.7\n" in fast and "Vt2 t2_src 0 0\n" in fast


def test_edge_frequency_known_answer():
    edges = 1e-9 + np.arange(12) * 200e-12
    assert edge_frequency(edges) == pytest.approx(5e9, rel=1e-9)
    assert edge_frequency(1e-9 + np.arange(12) * 400e-12) == pytest.approx(2.5e9, rel=1e-9)


def test_edge_frequency_averages_crossing_errors():
    # Alternating 0.2 ps errors put the first-to-last span 182 ppm out, the fit 42 ppm
    edges = 1e-9 + np.arange(12) * 200e-12 + 0.2e-12 * (-1) ** np.arange(12)
    span = (edges.size - 1) / (edges[-1] - edges[0])
    assert abs(span / 5e9 - 1) > 150e-6
    assert abs(edge_frequency(edges) / 5e9 - 1) < 50e-6


def test_edge_frequency_rejects_bad_input():
    with pytest.raises(ValueError, match="three"):
        edge_frequency([1e-9, 1.2e-9])
    with pytest.raises(ValueError):
        edge_frequency([1e-9, 1.4e-9, 1.2e-9])
    with pytest.raises(ValueError):
        edge_frequency([1e-9, np.inf, 1.4e-9])
    with pytest.raises(ValueError):
        edge_frequency([[1e-9, 1.2e-9, 1.4e-9]])
