import itertools
from types import SimpleNamespace

import pytest

from hodac import optimise
from hodac.case import BITS_LIMITS, ORDER_LIMITS


def rows_of(topology, pairs, osrs=(32, 64, 128)):
    return [SimpleNamespace(topology=topology, order=order, bits=bits, osr=osr,
                            total_uw=order + bits / 10 + osr / 1000)
            for (order, bits), osr in itertools.product(pairs, osrs)]


def drawn(figure):
    """Each plotted (N, B) line of each panel by its label, with its colour and marker."""
    return {(axis.get_title(), line.get_label()): (line.get_color(), line.get_marker())
            for axis in figure.axes for line in axis.get_lines() if line.get_label().startswith("N=")}


def test_every_pair_of_the_case_limits_has_its_own_style():
    styles = {(order, bits): tuple(optimise.plot_style(order, bits).values())
              for order in range(ORDER_LIMITS[0], ORDER_LIMITS[1] + 1)
              for bits in range(BITS_LIMITS[0], BITS_LIMITS[1] + 1)}
    assert len(set(styles.values())) == len(styles)


def test_eleven_lines_of_a_panel_are_told_apart():
    from matplotlib import pyplot

    pairs = [(2, 3), (2, 4), (2, 5), (3, 2), (3, 3), (3, 4), (3, 5), (4, 1), (4, 2), (4, 3), (4, 4)]
    case = SimpleNamespace(name="eleven", topologies=("feedback",))
    figure = optimise.power_figure(case, rows_of("feedback", pairs))
    styles = drawn(figure)
    pyplot.close(figure)
    assert len(styles) == len(pairs)
    assert len(set(styles.values())) == len(pairs)


@pytest.mark.parametrize("winning", ["feedback", "feed-forward"])
def test_choice_is_starred_in_its_own_panel(winning):
    from matplotlib import pyplot

    case = SimpleNamespace(name="two", topologies=("feedback", "feed-forward"))
    rows = rows_of("feedback", [(2, 3), (3, 4)]) + rows_of("feed-forward", [(2, 4), (3, 4)])
    winner = next(row for row in rows if row.topology == winning and row.osr == 64)
    figure = optimise.power_figure(case, rows, winner)
    stars = [(axis.get_title(), list(line.get_xdata()), list(line.get_ydata()))
             for axis in figure.axes for line in axis.get_lines() if line.get_label() == "chosen"]
    pyplot.close(figure)
    assert stars == [(winning, [64], [winner.total_uw])]


def test_legend_stays_off_the_panels():
    from matplotlib import pyplot

    pairs = [(order, bits) for order in range(2, 5) for bits in range(1, 6)]
    case = SimpleNamespace(name="wide", topologies=("feedback", "feed-forward"))
    rows = rows_of("feedback", pairs) + rows_of("feed-forward", pairs[3:])
    figure = optimise.power_figure(case, rows, rows[0])
    figure.canvas.draw()
    renderer = figure.canvas.get_renderer()
    (legend,) = figure.legends
    box = legend.get_window_extent(renderer)
    panels = [axis.get_window_extent(renderer) for axis in figure.axes]
    inside = figure.bbox
    pyplot.close(figure)
    assert len(legend.get_texts()) == len(pairs) + 1
    assert not any(box.overlaps(panel) for panel in panels)
    assert inside.x0 <= box.x0 and box.x1 <= inside.x1 and inside.y0 <= box.y0 and box.y1 <= inside.y1
