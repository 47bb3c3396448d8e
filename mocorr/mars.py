# Multivariate adaptive regression splines

import numpy as np

from .blas import one_thread

PENALTIES = ("dimension", "friedman")

# A candidate column counts as dependent when projection off the basis leaves less than this share
# of its squared norm. A pair counts as one column when its Gram determinant falls below this share of
# G11 * raw22 + G22 * raw11, the size of the round-off left by taking G11 and G22 off the raw norms.
INDEPENDENCE = 1e-10

# Stop the forward pass once the RSS is this small a share of the spread of y, because past it the
# pairs only fit round-off
RESIDUAL_FLOOR = 1e-20

# Scores equal within this relative difference count as a tie, won by the model with fewer terms
TIE = 1e-9

# Least number of points on which a basis column is nonzero, after Friedman's end-span rule (about 10 points
# for five inputs at alpha 0.05). A column nonzero on fewer points takes a coefficient set by those few
# alone: on a 205-point fold of the sg13g2_dlhq_1 GATE-Q cell_fall table, a frozen refit gave columns on 1
# and 5 points coefficients of 3e7 and 3e5, and the fold's prediction overflowed the delay scale.
MIN_SUPPORT = 10


class MarsError(ValueError):
    pass


def gcv(residuals, complexity):
    """(1/N) * sum(r^2) / (1 - C/N)^2; raise MarsError when C >= N or the residuals are empty or not finite."""
    residuals = np.asarray(residuals, dtype=float).ravel()
    if residuals.size == 0:
        raise MarsError("no residuals to score")
    if not np.all(np.isfinite(residuals)):
        raise MarsError("a residual is NaN or infinite")
    count = residuals.size
    if not np.isfinite(complexity) or complexity < 0:
        raise MarsError(f"complexity {complexity} is not a finite non-negative number")
    if complexity >= count:
        raise MarsError(f"complexity {complexity:g} is not below the {count} points, so the GCV is undefined")
    return float(np.mean(residuals**2) / (1.0 - complexity / count) ** 2)


def complexity(terms, dimension, penalty):
    """C of a model of `terms` basis functions counting the constant: "dimension" gives C = D, constant
    in the number of terms; "friedman" gives C(M) = M + 3 (M - 1) / 2."""
    if penalty not in PENALTIES:
        raise MarsError(f"unknown penalty {penalty!r}; choose one of {', '.join(PENALTIES)}")
    if terms < 1:
        raise MarsError(f"a model has at least the constant term, not {terms} terms")
    if dimension < 1:
        raise MarsError(f"dimension must be at least 1, not {dimension}")
    if penalty == "dimension":
        return float(dimension)
    return terms + 3.0 * (terms - 1) / 2.0


def candidate_knots(values, count):
    """Distinct values without the smallest and largest, thinned to `count` at evenly spaced ranks."""
    inner = np.unique(values)[1:-1]
    if inner.size <= count:
        return inner
    ranks = ((np.arange(count) + 0.5) * inner.size / count).astype(int)
    return inner[ranks]


def _hinge(values, knot, sign):
    return np.maximum(0.0, sign * (values - knot))


def _column(X, term):
    column = np.ones(X.shape[0])
    for variable, knot, sign in term:
        column = column * _hinge(X[:, variable], knot, sign)
    return column


def _basis(X, terms):
    return np.column_stack([_column(X, term) for term in terms])


def _text(term):
    if not term:
        return "1"
    factors = []
    for variable, knot, sign in term:
        factors.append(f"h(x{variable}-{knot:.6g})" if sign > 0 else f"h({knot:.6g}-x{variable})")
    return "*".join(factors)


def _checked_points(X):
    try:
        X = np.asarray(X, dtype=float)
    except (TypeError, ValueError) as error:
        raise MarsError(f"input points are not numbers: {error}") from None
    if X.ndim != 2:
        raise MarsError(f"input points must be a 2-D array of N points by D inputs, not {X.ndim}-D")
    if X.shape[1] < 1:
        raise MarsError("input points have no columns")
    if not np.all(np.isfinite(X)):
        raise MarsError("an input point is NaN or infinite")
    return X


def _checked_responses(y, count):
    try:
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise MarsError(f"responses are not numbers: {error}") from None
    if y.ndim != 1:
        raise MarsError(f"responses must be a 1-D array, not {y.ndim}-D")
    if y.size != count:
        raise MarsError(f"{count} points against {y.size} responses")
    if not np.all(np.isfinite(y)):
        raise MarsError("a response is NaN or infinite")
    return y


def _scored(residuals, terms, dimension, penalty):
    # Score an over-complex model as infinitely bad, so the search passes over it to the simpler ones
    value = complexity(terms, dimension, penalty)
    if value >= residuals.size:
        return np.inf
    return gcv(residuals, value)


def _orthonormal(Q, column):
    """Q with the column's orthonormal remainder appended, or None when the column depends on Q."""
    raw = float(column @ column)

    # Project twice, because one classical Gram-Schmidt pass loses orthogonality on near-dependent columns
    for _ in range(2):
        column = column - Q @ (Q.T @ column)
    remainder = float(column @ column)
    if raw == 0.0 or remainder <= INDEPENDENCE * raw:
        return None
    return np.column_stack([Q, column / np.sqrt(remainder)])


class _Input:
    """Pair scores of one input against every parent, with projections kept from step to step."""

    def __init__(self, values, knots):
        self.knots = knots
        upper = np.maximum(0.0, values[:, None] - knots[None, :])
        lower = np.maximum(0.0, knots[None, :] - values[:, None])
        self.hinges = np.hstack([upper, lower])
        self.squares = self.hinges**2
        self.parents = []
        self.done = []
        self.raw = []
        self.projected = []
        self.cross = []

    def add_parent(self, index, column):
        size = self.knots.size
        self.parents.append(index)
        self.done.append(0)
        self.raw.append(column**2 @ self.squares)
        self.projected.append(np.zeros(2 * size))
        self.cross.append(np.zeros(size))

    def _project(self, columns, Q):
        # Project each parent only on the basis columns added since its last step
        size = self.knots.size
        latest = Q.shape[1]
        for start in sorted(set(self.done) - {latest}):
            rows = [row for row, done in enumerate(self.done) if done == start]
            P = np.column_stack([columns[self.parents[row]] for row in rows])
            fresh = Q[:, start:]
            W = (P[:, :, None] * fresh[:, None, :]).reshape(P.shape[0], -1)
            C = (W.T @ self.hinges).reshape(len(rows), fresh.shape[1], 2 * size)
            squares = np.einsum("pmk,pmk->pk", C, C)
            cross = np.einsum("pmk,pmk->pk", C[:, :, :size], C[:, :, size:])
            for position, row in enumerate(rows):
                self.projected[row] += squares[position]
                self.cross[row] += cross[position]
                self.done[row] = latest

    def best(self, columns, Q, residual):
        """(reduction, parent, knot, signs) of the best candidate, or None when every one is dependent."""
        size = self.knots.size
        if size == 0:
            return None
        self._project(columns, Q)
        P = np.column_stack([columns[index] for index in self.parents])
        g = (P * residual[:, None]).T @ self.hinges
        g1, g2 = g[:, :size], g[:, size:]

        # count the points on which each candidate column is nonzero
        support = (P != 0).astype(float).T @ (self.hinges != 0).astype(float)
        upper_wide, lower_wide = support[:, :size] >= MIN_SUPPORT, support[:, size:] >= MIN_SUPPORT
        raw = np.array(self.raw)
        upper_raw, lower_raw = raw[:, :size], raw[:, size:]
        projected = np.array(self.projected)
        G11 = upper_raw - projected[:, :size]
        G22 = lower_raw - projected[:, size:]

        # Take G12 from the projections alone, because the raw hinges of a pair never overlap
        G12 = -np.array(self.cross)

        # Score pairs, and single columns where a pair is dependent
        upper_valid = (G11 > INDEPENDENCE * upper_raw) & (upper_raw > 0) & upper_wide
        lower_valid = (G22 > INDEPENDENCE * lower_raw) & (lower_raw > 0) & lower_wide
        determinant = G11 * G22 - G12**2
        resolution = G11 * lower_raw + G22 * upper_raw
        pair_valid = upper_valid & lower_valid & (determinant > INDEPENDENCE * resolution)
        with np.errstate(divide="ignore", invalid="ignore"):
            pair = np.where(pair_valid, (G22 * g1**2 - 2 * G12 * g1 * g2 + G11 * g2**2) / determinant, -np.inf)
            upper_alone = np.where(upper_valid, g1**2 / G11, -np.inf)
            lower_alone = np.where(lower_valid, g2**2 / G22, -np.inf)
        reduction = np.where(pair_valid, pair, np.maximum(upper_alone, lower_alone))

        flat = int(np.argmax(reduction))
        value = float(reduction.flat[flat])
        if not np.isfinite(value):
            return None
        row, knot = divmod(flat, size)

        # Take the upper hinge of a dependent pair unless the lower one is clearly better, because the
        # two score alike up to round-off when together they only add the line through the knot
        if pair_valid[row, knot]:
            signs = (1, -1)
        elif lower_alone[row, knot] > upper_alone[row, knot] * (1.0 + TIE):
            signs = (-1,)
        else:
            signs = (1,)
        return value, self.parents[row], self.knots[knot], signs


class MARS:
    """Hinge-pair regression of degree two with a forward pass, a GCV backward pass and least squares."""

    def __init__(self, max_pairs=9, least_improvement=1e-4, penalty="dimension", knots=40):
        if isinstance(max_pairs, bool) or not isinstance(max_pairs, (int, np.integer)) or max_pairs < 1:
            raise MarsError(f"max_pairs must be an integer of at least 1, not {max_pairs!r}")
        if isinstance(knots, bool) or not isinstance(knots, (int, np.integer)) or knots < 1:
            raise MarsError(f"knots must be an integer of at least 1, not {knots!r}")
        try:
            improvement = float(least_improvement)
        except (TypeError, ValueError):
            raise MarsError(f"least_improvement must be a number, not {least_improvement!r}") from None
        if not np.isfinite(improvement) or improvement < 0:
            raise MarsError(f"least_improvement must be finite and not negative, not {least_improvement!r}")
        if penalty not in PENALTIES:
            raise MarsError(f"unknown penalty {penalty!r}; choose one of {', '.join(PENALTIES)}")
        self.max_pairs = int(max_pairs)
        self.least_improvement = improvement
        self.penalty = penalty
        self.knots = int(knots)
        self.basis = None
        self.dimension = None
        self.terms = None
        self.coefficients = None
        self.gcv_score = None
        self.forward_terms = None
        self.forward_rss = None
        self.backward_gcv = None
        self.pruned = None
        self._fixed = None

    def _checked(self, X_unit, y):
        X = _checked_points(X_unit)
        y = _checked_responses(y, X.shape[0])
        count, dimension = X.shape
        if count <= 2 * self.max_pairs + 1:
            raise MarsError(
                f"{count} points are too few for {self.max_pairs} pairs; "
                f"give more than {2 * self.max_pairs + 1} points or fewer pairs"
            )
        if count <= dimension:
            raise MarsError(f"{count} points are too few for {dimension} inputs; the GCV needs more points than inputs")
        if self._fixed is not None and dimension != self._fixed[1]:
            raise MarsError(f"the frozen basis has {self._fixed[1]} inputs, not {dimension}")
        return X, y

    def fit(self, X_unit, y):
        X, y = self._checked(X_unit, y)
        dimension = X.shape[1]

        # Keep BLAS on one thread, because threads gave these small products no speed at a thousand points
        with one_thread():
            if self._fixed is not None:
                basis = list(self._fixed[0])
                self.forward_terms = [_text(term) for term in basis]
                self.forward_rss = []
                self.backward_gcv = []
                self.pruned = []
            else:
                forward, self.forward_rss = self._forward(X, y)
                basis, removed, self.backward_gcv = self._backward(X, y, forward)
                self.forward_terms = [_text(term) for term in forward]
                self.pruned = [_text(term) for term in removed]

        # Solve the coefficients of the columns nonzero on enough points; a frozen basis on other points may
        # have columns that are not, and those keep a coefficient of zero
        columns = _basis(X, basis)
        wide = np.count_nonzero(columns, axis=0) >= min(MIN_SUPPORT, X.shape[0])
        coefficients = np.zeros(len(basis))
        coefficients[wide] = np.linalg.lstsq(columns[:, wide], y, rcond=None)[0]
        self.basis = basis
        self.dimension = dimension
        self.terms = [_text(term) for term in basis]
        self.coefficients = coefficients
        self.gcv_score = _scored(y - columns @ coefficients, len(basis), dimension, self.penalty)
        return self

    def _forward(self, X, y):
        count, dimension = X.shape
        terms = [()]
        columns = [np.ones(count)]
        Q = np.full((count, 1), 1.0 / np.sqrt(count))
        residual = y - Q @ (Q.T @ y)
        rss = float(residual @ residual)
        spread = rss
        history = [rss]
        inputs = [_Input(X[:, variable], candidate_knots(X[:, variable], self.knots)) for variable in range(dimension)]
        for candidates in inputs:
            candidates.add_parent(0, columns[0])

        for _ in range(self.max_pairs):
            if rss <= RESIDUAL_FLOOR * spread:
                break

            # Score every input and keep the first of equal best reductions
            best = None
            for variable, candidates in enumerate(inputs):
                found = candidates.best(columns, Q, residual)
                if found is not None and (best is None or found[0] > best[0]):
                    best = found + (variable,)
            if best is None or best[0] < self.least_improvement * rss:
                break

            # Add the chosen columns that stay independent after an explicit projection
            _, parent, knot, signs, variable = best
            added = 0
            for sign in signs:
                term = terms[parent] + ((variable, float(knot), sign),)
                column = _column(X, term)
                extended = _orthonormal(Q, column)
                if extended is None:
                    continue
                Q = extended
                terms.append(term)
                columns.append(column)
                added += 1
                if len(term) == 1:
                    for other, candidates in enumerate(inputs):
                        if other != variable:
                            candidates.add_parent(len(terms) - 1, column)
            if added == 0:
                break
            residual = y - Q @ (Q.T @ y)
            rss = float(residual @ residual)
            history.append(rss)
        return terms, history

    def _backward(self, X, y, forward):
        columns = _basis(X, forward)
        dimension = X.shape[1]
        active = list(range(len(forward)))
        removals = []
        sequence = []
        while True:
            Q, R = np.linalg.qr(columns[:, active])
            residual = y - Q @ (Q.T @ y)
            sequence.append((list(active), _scored(residual, len(active), dimension, self.penalty)))
            if len(active) == 1:
                break

            # Drop the term whose removal raises the RSS least: b_j^2 / [(B^T B)^-1]_jj
            inverse = np.linalg.solve(R, np.eye(R.shape[0]))
            coefficients = inverse @ (Q.T @ y)
            increase = coefficients[1:] ** 2 / np.sum(inverse[1:] ** 2, axis=1)
            position = 1 + int(np.argmin(increase))
            removals.append(active.pop(position))

        # Keep the lowest score, going to fewer terms on a tie
        chosen, best = sequence[-1]
        for active, score in reversed(sequence[:-1]):
            if score < best and not np.isclose(score, best, rtol=TIE, atol=0.0):
                chosen, best = active, score
        kept = [forward[index] for index in chosen]
        removed = [forward[index] for index in removals if index not in chosen]
        return kept, removed, [score for _, score in sequence]

    def predict(self, X_unit):
        if self.coefficients is None:
            raise RuntimeError("the MARS model is not fitted")
        X = _checked_points(X_unit)
        if X.shape[1] != self.dimension:
            raise MarsError(f"the model has {self.dimension} inputs, not {X.shape[1]}")
        return _basis(X, self.basis) @ self.coefficients

    def frozen(self):
        # Keep the fitted terms and knots, so a refit is one least-squares solve
        if self.basis is None:
            raise RuntimeError("fit the MARS model before freezing its basis")
        copy = MARS(self.max_pairs, self.least_improvement, self.penalty, self.knots)
        copy._fixed = (tuple(self.basis), self.dimension)
        return copy
