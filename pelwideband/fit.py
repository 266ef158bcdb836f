# ----------------------------------------------------------------------------
# fit.py  least-squares surfaces of block figures against bias, temperature and supply
# ----------------------------------------------------------------------------
import numpy as np

from .meas import MeasurementError


class Surface:
    """f(x, T, V) = sum a_ijk x^i t^j v^k, a tensor polynomial fitted by least squares.

    x is a bias variable (a code, or the log of a current), t and v the
    temperature and supply scaled to about -1..1 about 27 C and 1.8 V. The
    degrees are (2, 3, 1) by default: quadratic in bias, cubic in temperature
    (four temperatures fit exactly), linear in supply (two supplies fit
    exactly). Fewer distinct points than a degree needs raises, as does a
    value that is not finite.
    """

    def __init__(self, x, temp, vdd, values, degrees=(2, 3, 1)):
        x, temp, vdd, values = (np.asarray(a, dtype=float) for a in (x, temp, vdd, values))
        if not (x.shape == temp.shape == vdd.shape == values.shape) or x.ndim != 1:
            raise MeasurementError("a fit needs one value for each (bias, temperature, supply) point")
        if not all(np.all(np.isfinite(a)) for a in (x, temp, vdd, values)):
            raise MeasurementError("a fitted point is not finite")
        for data, degree, what in zip((x, temp, vdd), degrees, ("bias", "temperature", "supply")):
            if np.unique(data).size <= degree:
                raise MeasurementError(f"a fit of degree {degree} in {what} needs {degree + 1} distinct points, has {np.unique(data).size}")
        self.degrees = degrees
        self.x_span = (x.min(), max(x.max() - x.min(), 1e-12))
        basis = self._basis(x, temp, vdd)
        self.coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        fitted = basis @ self.coefficients
        scale = max(np.abs(values).max(), 1e-30)
        self.residual = float(np.abs(fitted - values).max() / scale)

    def _basis(self, x, temp, vdd):
        xs = 2 * (np.asarray(x, dtype=float) - self.x_span[0]) / self.x_span[1] - 1
        ts = (np.asarray(temp, dtype=float) - 27.0) / 70.0
        vs = (np.asarray(vdd, dtype=float) - 1.8) / 0.18
        columns = [xs ** i * ts ** j * vs ** k
                   for i in range(self.degrees[0] + 1)
                   for j in range(self.degrees[1] + 1)
                   for k in range(self.degrees[2] + 1)]
        return np.stack(np.broadcast_arrays(*columns), axis=-1)

    def __call__(self, x, temp, vdd):
        return self._basis(x, temp, vdd) @ self.coefficients
