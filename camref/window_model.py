"""vref across the (coarse, medium) windows of one corner point, fitted to a few readings.

The fine string is bowed by body effect on the diodes above it, and each fine bit's switch adds
a small step of its own, so a window is a cubic in the fine code plus one offset for each bit,
the offsets shared by every window because the string and its current are the same in all.
"""

import numpy

DEGREE = 3


class ModelError(ValueError):
    pass


def bit_matrix(fines, bits):
    """One column for each fine bit below the MSB, 1 where the bit is set.

    The MSB has no column of its own: offsets in proportion to 2**bit would be a straight line,
    which every window's linear term already holds, and the fit would have no single answer.
    """
    fines = numpy.asarray(fines, dtype=int)
    return numpy.column_stack([(fines >> bit) & 1 for bit in range(bits - 1)]).astype(float)


def powers(fines, bits):
    x = numpy.asarray(fines, dtype=float) / (2 ** bits - 1)
    return numpy.column_stack([x ** power for power in range(DEGREE + 1)])


class WindowModel:
    """Least-squares fit of vref = cubic(window, fine) + offsets(fine) over the given readings.

    `readings` is {(coarse, medium, fine): vref}; every window needs DEGREE + 1 distinct fine codes
    at least, and all windows together one more reading than there are unknowns.
    """

    def __init__(self, readings, bits):
        self.bits = bits
        windows = sorted({(coarse, medium) for coarse, medium, _ in readings})
        if not windows:
            raise ModelError("no reading to fit")
        for window in windows:
            count = len({fine for coarse, medium, fine in readings if (coarse, medium) == window})
            if count < DEGREE + 1:
                raise ModelError(f"window {window} has {count} fine codes, and a cubic needs "
                                 f"{DEGREE + 1}")
        self.windows = {window: index for index, window in enumerate(windows)}
        keys = sorted(readings)
        columns = (DEGREE + 1) * len(windows) + bits - 1
        if len(keys) <= columns:
            raise ModelError(f"{len(keys)} readings cannot fit {columns} unknowns with a check")
        matrix = numpy.zeros((len(keys), columns))
        fines = [fine for _, _, fine in keys]
        rows = powers(fines, bits)
        for row, (coarse, medium, _) in enumerate(keys):
            start = (DEGREE + 1) * self.windows[coarse, medium]
            matrix[row, start:start + DEGREE + 1] = rows[row]
        matrix[:, (DEGREE + 1) * len(windows):] = bit_matrix(fines, bits)
        values = numpy.array([readings[key] for key in keys], dtype=float)
        if not numpy.all(numpy.isfinite(values)):
            raise ModelError("a reading to fit is not finite")
        self.solution, _, rank, _ = numpy.linalg.lstsq(matrix, values, rcond=None)
        if rank < columns:
            raise ModelError(f"the readings leave the fit undetermined (rank {rank} of {columns})")
        self.residual = float(numpy.max(numpy.abs(matrix @ self.solution - values)))

    def offsets(self):
        return self.solution[(DEGREE + 1) * len(self.windows):]

    def __call__(self, coarse, medium, fines):
        """Predicted vref at the given fine codes of one window."""
        if (coarse, medium) not in self.windows:
            raise ModelError(f"window ({coarse}, {medium}) was not fitted")
        start = (DEGREE + 1) * self.windows[coarse, medium]
        fines = numpy.atleast_1d(fines)
        return (powers(fines, self.bits) @ self.solution[start:start + DEGREE + 1]
                + bit_matrix(fines, self.bits) @ self.offsets())
