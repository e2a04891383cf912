"""Two-port figures from scikit-rf Networks, shared by the benches and the studies."""
import numpy as np
import skrf

from .figures import FigureError

BAND = (8e9, 12e9)


def _checked(network):
    if not isinstance(network, skrf.Network) or network.nports != 2:
        raise FigureError("a two-port scikit-rf Network is needed")
    if not np.all(np.isfinite(network.s)):
        raise FigureError(f"{network.name or 'the network'} holds a value that is not finite")
    return network


def grid_index(grid, frequency, owner="the network"):
    """Index of a grid frequency, which must lie within 1 Hz of a point."""
    at = int(np.argmin(np.abs(grid - frequency)))
    if not abs(grid[at] - frequency) <= 1:
        raise FigureError(f"{frequency / 1e9:g} GHz is not on {owner}'s frequency grid")
    return at


def index(network, frequency):
    return grid_index(_checked(network).f, frequency)


def band(network, low=BAND[0], high=BAND[1]):
    """Mask of the grid from low to high, both edges on the grid."""
    index(network, low)
    index(network, high)
    if not low < high:
        raise FigureError(f"band {low / 1e9:g} to {high / 1e9:g} GHz is empty")
    return (network.f >= low - 1) & (network.f <= high + 1)


def db(network, m, n):
    """20 log |Smn| at every frequency."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(_checked(network).s[:, m, n]))


def db_at(network, m, n, frequency):
    return float(db(network, m, n)[index(network, frequency)])


def slope_db_per_ghz(network, low=BAND[0], high=BAND[1]):
    """(S21(high) - S21(low)) over the span in GHz."""
    return (db_at(network, 1, 0, high) - db_at(network, 1, 0, low)) / ((high - low) / 1e9)


def worst_db(network, m, n, low=BAND[0], high=BAND[1]):
    """Largest |Smn| in dB over the band."""
    return float(np.max(db(network, m, n)[band(network, low, high)]))


def bow_db(network, low=BAND[0], high=BAND[1]):
    """Largest departure of S21 in dB from the straight line through its values at low and high."""
    inside = band(network, low, high)
    gain = db(network, 1, 0)[inside]
    frequency = network.f[inside]
    line = gain[0] + (gain[-1] - gain[0]) * (frequency - frequency[0]) / (frequency[-1] - frequency[0])
    return float(np.max(np.abs(gain - line)))


def mu(network):
    """Edwards-Sinsky mu at every frequency: (1 - |S11|^2) / (|S22 - delta conj(S11)| + |S12 S21|)."""
    s = _checked(network).s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_at(network, frequency):
    return float(mu(network)[index(network, frequency)])


def least_mu(network, low, high):
    """Least mu from low to high, both edges on the grid."""
    return float(np.min(mu(network)[band(network, low, high)]))
