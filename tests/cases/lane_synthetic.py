# ------------------------------------------------------------------------------
# lane_synthetic.py synthetic lane and loopback waveforms with known figures
# ------------------------------------------------------------------------------
# The files are written at test time into a scratch folder in the wrdata form
# that the lane decks write (x y pairs, 15 digits), so none is kept in the tree.

import numpy as np

STEP = 2e-12


def grid(stop):
    return np.arange(0.0, stop, STEP)


def stepped(t, changes, levels, edge):
    """Level i from changes[i - 1] on, with linear ramps of edge centred there."""
    times = [0.0]
    values = [levels[0]]
    for when, before, after in zip(changes, levels[:-1], levels[1:]):
        if after == before:
            continue
        times += [when - edge / 2, when + edge / 2]
        values += [before, after]
    times.append(t[-1] + 1.0)
    values.append(values[-1])
    return np.interp(t, times, values)


def periodic(t, first_rise, period, high, duty=0.5, edge=10e-12):
    """Square wave from 0 to high, rising at first_rise + n period."""
    changes, levels = [], [0.0]
    when = first_rise
    while when < t[-1]:
        changes += [when, when + duty * period]
        levels += [high, 0.0]
        when += period
    return stepped(t, changes, levels, edge)


def write_wrdata(path, t, columns):
    rows = []
    for index in range(t.size):
        fields = []
        for column in columns:
            fields += [f"{t[index]:.15e}", f"{column[index]:.15e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------

def far_end(sent, first_bit_at, ui, main, post, edge, stop):
    """Differential far-end levels main*s(k) + post*s(k-1), with s = +-1.

    Bit k of sent holds from first_bit_at + k ui. Before the stream the line
    carries zeros.
    """
    t = grid(stop)
    signs = 2.0 * np.asarray(sent, dtype=float) - 1.0
    previous = np.concatenate(([-1.0], signs[:-1]))
    levels = [-(main + post)] + list(main * signs + post * previous)
    changes = [first_bit_at + k * ui for k in range(len(sent))]
    return t, stepped(t, changes, levels, edge)


# ------------------------------------------------------------------------------
# Loopback
# ------------------------------------------------------------------------------

def words_stream(sent, latency, count):
    """Words of eight bits, word m holding sent[8m - latency ...], zeros before."""
    padded = np.concatenate((np.zeros(latency, dtype=np.uint8), np.asarray(sent, dtype=np.uint8)))
    words = []
    for m in range(count):
        word = padded[8 * m:8 * m + 8]
        if word.size < 8:
            word = np.concatenate((word, np.zeros(8 - word.size, dtype=np.uint8)))
        words.append(word)
    return np.array(words)
