# ============================================================================
# __init__.py    the reference paper's equations and their error class
# ============================================================================

import math

import sympy

from nilwatt import NilwattError

BOLTZMANN = 1.380649e-23


class EquationError(NilwattError):
    pass


def numeric(expression, symbols, values: dict) -> float:
    """An expression evaluated at the given values, refused when an input is missing or the result not finite."""
    missing = [str(symbol) for symbol in symbols if str(symbol) not in values]
    if missing:
        raise EquationError(f"the expression needs {', '.join(missing)}")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise EquationError(f"{name} = {value!r} is not a finite number")
    function = sympy.lambdify(symbols, expression, "math")
    try:
        result = function(*(values[str(symbol)] for symbol in symbols))
    except (ZeroDivisionError, ValueError, OverflowError) as error:
        raise EquationError(f"the expression cannot be evaluated there ({error})") from None
    result = complex(result)
    if result.imag or not math.isfinite(result.real):
        raise EquationError("the expression has no finite real value there")
    return result.real
