import math
from dataclasses import dataclass
from numbers import Real

import numpy as np
from numpy.polynomial.legendre import leggauss

MU0 = 4e-7 * math.pi
MICROMETRE = 1e-6

# direction tests on unit vectors
PARALLEL_TOLERANCE = 1e-9
PERPENDICULAR_TOLERANCE = 1e-12

# relative to the longer segment
COLLINEAR_TOLERANCE = 1e-9

# The outer integral is split into pieces that shrink geometrically toward the
# points where the integrand is sharp, so that the log singularity at a shared
# corner converges like a smooth integrand.
GRADING_RATIO = 0.2
GRADING_LEVELS = 12
NODES, WEIGHTS = leggauss(10)


class GreenhouseError(ValueError):
    pass


def _point(name, value):
    if isinstance(value, (str, bytes)):
        raise GreenhouseError(f"{name} {value!r} is not a point")
    try:
        coordinates = tuple(value)
    except TypeError:
        raise GreenhouseError(f"{name} {value!r} is not a point") from None
    if len(coordinates) != 3 or not all(isinstance(c, Real) for c in coordinates):
        raise GreenhouseError(f"{name} {value!r} is not three numbers x, y, z")
    coordinates = tuple(float(c) for c in coordinates)
    if not all(math.isfinite(c) for c in coordinates):
        raise GreenhouseError(f"{name} {value!r} has a coordinate that is not finite")
    return coordinates


def _dimension(name, value):
    if not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise GreenhouseError(f"{name} {value!r} is not a positive finite number")
    return float(value)


@dataclass(frozen=True)
class Segment:
    """Straight bar along its centreline from start to end, in micrometres."""

    start: tuple
    end: tuple
    width: float
    thickness: float

    def __post_init__(self):
        object.__setattr__(self, "start", _point("start", self.start))
        object.__setattr__(self, "end", _point("end", self.end))
        object.__setattr__(self, "width", _dimension("width", self.width))
        object.__setattr__(self, "thickness", _dimension("thickness", self.thickness))
        if self.start == self.end:
            raise GreenhouseError(f"segment at {self.start} has zero length")

    @property
    def length(self):
        return math.dist(self.start, self.end)

    @property
    def direction(self):
        return (np.array(self.end) - np.array(self.start)) / self.length


def _check(segment):
    if not isinstance(segment, Segment):
        raise GreenhouseError(f"{segment!r} is not a Segment")


def self_inductance(segment):
    """Partial self inductance of a rectangular bar in henries."""
    _check(segment)
    length, section = segment.length, segment.width + segment.thickness
    bracket = math.log(2 * length / section) + 0.50049 + section / (3 * length)
    return MU0 / (2 * math.pi) * length * MICROMETRE * bracket


def mutual_inductance(a, b):
    """Signed partial mutual inductance of a and b in henries."""
    _check(a)
    _check(b)
    cosine = float(np.dot(a.direction, b.direction))
    if abs(cosine) <= PERPENDICULAR_TOLERANCE:
        return 0.0
    if np.linalg.norm(np.cross(a.direction, b.direction)) <= PARALLEL_TOLERANCE:
        integral = _parallel(a, b)
    else:
        integral = cosine * _neumann(a, b)
    value = MU0 / (4 * math.pi) * integral * MICROMETRE
    if not math.isfinite(value):
        raise GreenhouseError(f"mutual inductance of {a} and {b} is not finite")
    return value


def inductance(segments):
    """Inductance in henries of the segments taken as one series path."""
    try:
        segments = list(segments)
    except TypeError:
        raise GreenhouseError(f"{segments!r} is not a list of segments") from None
    if not segments:
        raise GreenhouseError("no segments")
    for segment in segments:
        _check(segment)

    total = sum(self_inductance(segment) for segment in segments)

    # each unordered pair once, because the mutual inductance is reciprocal
    for i, a in enumerate(segments):
        for b in segments[i + 1 :]:
            total += 2 * mutual_inductance(a, b)
    return total


def _filament(axial, distance):
    """Second antiderivative in the axial distance of 1/R between filaments."""
    axial = np.asarray(axial, dtype=float)

    # The terms in ln(distance) cancel over the four ends of segments that do
    # not overlap, so they are dropped to take the collinear limit.
    if distance == 0:
        size = np.abs(axial)
        logarithm = np.log(np.where(size > 0, size, 1.0))
        return size * logarithm - size
    return axial * np.arcsinh(axial / distance) - np.hypot(axial, distance)


def _geometric_mean_distance(distance, width):
    ratio = (distance / width) ** 2
    series = (
        1 / (12 * ratio)
        + 1 / (60 * ratio**2)
        + 1 / (168 * ratio**3)
        + 1 / (360 * ratio**4)
        + 1 / (660 * ratio**5)
    )
    return distance * math.exp(-series)


def _parallel(a, b):
    """Signed double integral of 1/R for parallel segments, in micrometres."""
    direction = a.direction
    origin = np.array(a.start)
    sign = 1.0 if np.dot(direction, b.direction) > 0 else -1.0

    # axial positions along a and distance from a's line
    ends = np.array([b.start, b.end]) - origin
    axial = ends @ direction
    radial = ends - np.outer(axial, direction)
    distance = float(np.mean(np.linalg.norm(radial, axis=1)))
    a0, a1 = 0.0, a.length
    b0, b1 = sorted(axial)
    overlap = min(a1, b1) - max(a0, b0)
    scale = max(a.length, b.length)

    if distance <= COLLINEAR_TOLERANCE * scale:
        distance = 0.0
        if overlap > COLLINEAR_TOLERANCE * scale:
            raise GreenhouseError(f"collinear segments {a} and {b} overlap")

    heights = (a.start[2], a.end[2], b.start[2], b.end[2])
    coplanar = max(heights) - min(heights) <= COLLINEAR_TOLERANCE * scale
    lateral_overlap = 0 < distance < (a.width + b.width) / 2
    if coplanar and lateral_overlap and overlap > COLLINEAR_TOLERANCE * scale:
        raise GreenhouseError(f"coplanar segments {a} and {b} overlap")

    # The series diverges when the centrelines are closer than one width, which
    # can only happen here for segments with no axial overlap, so the
    # centreline distance is kept for those.
    if coplanar and math.isclose(a.width, b.width) and distance >= a.width:
        distance = _geometric_mean_distance(distance, a.width)

    # start-to-end distances add, like ends subtract
    terms = _filament([a1 - b0, a0 - b1, a1 - b1, a0 - b0], distance)
    total = terms[0] + terms[1] - terms[2] - terms[3]
    return sign * float(total)


def _foci(a, b):
    """Positions along a, from its start, where the integrand can be sharp.

    These are the closest approach to b and the feet of b's two ends, the
    latter being needed where a and b meet at a small angle.
    """
    ua, ub = a.direction, b.direction
    la, lb = a.length, b.length
    offset = np.array(a.start) - np.array(b.start)
    cosine = float(ua @ ub)
    along_a, along_b = float(ua @ offset), float(ub @ offset)

    def gap(t, s):
        return float(np.linalg.norm(offset + t * ua - s * ub))

    # interior stationary point of the two lines, then the four edges
    candidates = []
    t = (cosine * along_b - along_a) / (1 - cosine**2)
    s = along_b + cosine * t
    if 0 <= t <= la and 0 <= s <= lb:
        candidates.append((gap(t, s), t, s))
    feet = []
    for s in (0.0, lb):
        t = min(max(s * cosine - along_a, 0.0), la)
        candidates.append((gap(t, s), t, s))
        feet.append(t)
    for t in (0.0, la):
        s = min(max(along_b + t * cosine, 0.0), lb)
        candidates.append((gap(t, s), t, s))

    # centrelines that cross inside both segments short the two conductors
    closest, t, s = min(candidates)
    tolerance = COLLINEAR_TOLERANCE * max(la, lb)
    if closest <= tolerance and tolerance < t < la - tolerance and tolerance < s < lb - tolerance:
        raise GreenhouseError(f"segments {a} and {b} cross")
    return [t, *feet]


def _neumann(a, b):
    """Double integral of 1/R over the two centrelines, in micrometres."""
    la, lb = a.length, b.length

    # pieces graded toward each focus
    powers = GRADING_RATIO ** np.arange(GRADING_LEVELS + 1)
    edges = [np.array([0.0, la])]
    for focus in _foci(a, b):
        edges += [focus - focus * powers, focus + (la - focus) * powers]

    # Foci that differ by rounding alone are merged, because a piece narrower
    # than the finest grading puts nodes so near a shared corner that the
    # distance to b cancels to zero.
    smallest = la * GRADING_RATIO**GRADING_LEVELS
    kept = [0.0]
    for edge in np.sort(np.concatenate(edges))[1:]:
        if edge - kept[-1] > smallest / 2:
            kept.append(float(edge))
    kept[-1] = la
    edges = np.array(kept)

    half = np.diff(edges) / 2
    middle = edges[:-1] + half
    positions = (middle[:, None] + half[:, None] * NODES).ravel()
    weights = (half[:, None] * WEIGHTS).ravel()

    # inner integral along b in closed form
    points = np.array(a.start) + np.outer(positions, a.direction) - np.array(b.start)
    axial = points @ b.direction
    remainder = lb - axial
    radial_squared = np.sum((points - np.outer(axial, b.direction)) ** 2, axis=1)
    to_start = np.hypot(axial, np.sqrt(radial_squared))
    to_end = np.hypot(remainder, np.sqrt(radial_squared))

    # The sum of the distances to b's ends less its length is formed without
    # cancellation, because it is of second order in the distance from b near
    # b's interior.
    excess = (
        radial_squared / (to_start + np.abs(axial))
        + (np.abs(axial) - axial)
        + radial_squared / (to_end + np.abs(remainder))
        + (np.abs(remainder) - remainder)
    )
    inner = np.log((to_start + to_end + lb) / excess)

    return float(weights @ inner)
