# ============================================================================
# compare.py    predicted chain delay in three columns against the simulation
# ============================================================================

from dataclasses import dataclass

from tidy_margins import datasheet
from tidy_margins.characterise import CharacteriseError
from tidy_margins.characterise.spice import parse_results
from tidy_margins.monitor import chains, predict
from tidy_margins.monitor.predict import COLUMNS, EDGES, PredictError

# Load of each chain in multiples of one sg13g2_inv_1 input, for the per-module fits
LOAD_UNITS = {"1x": 1, "3x": 3, "6x": 6}


def spec_rows(limits):
    """The [[spec]] rows of a limits file."""
    try:
        return datasheet.spec_rows(limits)
    except datasheet.DatasheetError as error:
        raise PredictError(str(error)) from None


def miss_limit(limits):
    """The greatest error (%) of a chain, from the locked row chain_error_effective."""
    rows = [row for row in spec_rows(limits) if row.get("name") == "chain_error_effective"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise PredictError(f"{limits} holds no max of row chain_error_effective")
    return float(rows[0]["max"])


@dataclass(frozen=True)
class ChainPrediction:
    chain: str
    modules: int
    traces: dict         # column: {edge: Trace}
    converged: dict      # edge: (module delay ns, slew ns), effective column


def column_traces(description, column, sources, wires, slew):
    return {edge: predict.trace(description, column, sources, wires, edge, slew) for edge in EDGES}


def converged_module(description, by_edge, sources):
    """{edge: (module delay ns, slew ns)} of the effective column at the converged slew."""
    found = {}
    for edge, result in by_edge.items():
        middle = result.slews[2 * (description.chain.modules // 2)]
        found[edge] = predict.converged(description, "effective", sources, predict.module_loads(result), edge,
                                        middle)
    return found


def predict_chains(block, selected, sources, input_slew, extracted):
    """ChainPrediction of every selected chain in every column, from the Liberty files alone."""
    totals = predict.capacitance_index(block)
    own = predict.OwnCapacitance(extracted)
    predictions = []
    for chain in selected:
        description = predict.describe(chain)
        wires = predict.wire_capacitances(description, totals, own)
        traces = {column: column_traces(description, column, sources, wires, input_slew) for column in COLUMNS}
        predictions.append(ChainPrediction(chain.name, chain.modules, traces,
                                           converged_module(description, traces["effective"], sources)))
    return predictions


def input_slew(ramp):
    """Slew (ns, 20% to 80%) of the study's straight input ramp of ramp seconds, 0 to 100%."""
    return ramp * predict.RAMP_SHARE * 1e9

# ----------------------------------------------------------------------------
# Delays as plain tables: {(chain, edge): ps}, one per column and for the simulation
# ----------------------------------------------------------------------------

def delays(predictions):
    """{column: {(chain, edge): ps}} of every prediction."""
    return {column: {(prediction.chain, edge): prediction.traces[column][edge].delay * 1e3
                     for prediction in predictions for edge in EDGES} for column in COLUMNS}


def converged_delays(predictions):
    """{(chain, edge): (ps, slew ps)}: the converged-slew estimate of the chain, its head
    stage plus every module at the effective column's converged module delay."""
    found = {}
    for prediction in predictions:
        for edge in EDGES:
            module, slew = prediction.converged[edge]
            head = prediction.traces["effective"][edge].delays[0]
            found[prediction.chain, edge] = ((head + prediction.modules * module) * 1e3, slew * 1e3)
    return found


def figure_lines(predicted, converged):
    """Every chain's predictions as "name = number" lines, so that the figures can be read back."""
    lines = []
    for chain, edge in converged:
        lines += [f"{chain}_{edge}_{column}_ps = {predicted[column][chain, edge]:.6g}" for column in COLUMNS]
        estimate, slew = converged[chain, edge]
        lines += [f"{chain}_{edge}_converged_ps = {estimate:.6g}", f"{chain}_{edge}_converged_slew_ps = {slew:.6g}"]
    return lines


def read_figures(text):
    """{name: number} of the "name = number" lines of the bench's output; comments (#),
    table rows (|) and lines without " = " are skipped, and a figure line that does not
    parse, is not finite or comes twice fails."""
    lines = [line for line in text.splitlines() if " = " in line and not line.startswith(("#", "|"))]
    try:
        return parse_results("\n".join(lines), "figures")
    except CharacteriseError as error:
        raise PredictError(str(error)) from None


def from_figures(values, selected=None):
    """(predicted, simulated, converged) tables of the selected chains (all by default),
    read from figure names."""
    predicted, simulated, converged = {column: {} for column in COLUMNS}, {}, {}
    for chain in chains.CHAINS if selected is None else selected:
        for edge in EDGES:
            key = (chain.name, edge)
            names = [f"{chain.name}_{edge}_delay_ps", f"{chain.name}_{edge}_converged_ps",
                     f"{chain.name}_{edge}_converged_slew_ps"]
            names += [f"{chain.name}_{edge}_{column}_ps" for column in COLUMNS]
            missing = [name for name in names if name not in values]
            if missing:
                raise PredictError(f"no figure {', '.join(missing)}")
            simulated[key] = values[names[0]]
            converged[key] = (values[names[1]], values[names[2]])
            for column in COLUMNS:
                predicted[column][key] = values[f"{chain.name}_{edge}_{column}_ps"]
    return predicted, simulated, converged

# ----------------------------------------------------------------------------
# Errors against the simulation
# ----------------------------------------------------------------------------

def errors(predicted, simulated):
    """{column: {(chain, edge): error %}} of predicted against simulated delays."""
    found = {column: {} for column in COLUMNS}
    for column in COLUMNS:
        for key, value in predicted[column].items():
            if key not in simulated:
                raise PredictError(f"no simulated delay of {key[0]} {key[1]}")
            found[column][key] = predict.error_pct(value, simulated[key])
    return found


def figures(found):
    """The four error figures of the locked rows, each with where it is greatest."""
    lines = []
    for column in ("effective", "library", "shipped"):
        value, (chain, edge) = predict.worst(found[column])
        lines += [f"{column}_error_max_pct = {value:.6g}",
                  f"# {column}_error_max_pct is greatest at {chain} input {edge}"]
        if column == "effective":
            lines.append(f"effective_error_median_pct = {predict.median(found[column]):.6g}")
    return lines


def missed(found, limit):
    """{column: [(chain, edge)]} over limit, greatest first."""
    return {column: predict.misses(found[column], limit) for column in COLUMNS}


def miss_lines(found, limit):
    lines = []
    for column, over in missed(found, limit).items():
        listed = ", ".join(f"{chain} {edge} ({found[column][chain, edge]:+.2f}%)" for chain, edge in over)
        lines.append(f"chains that miss {column} (over {limit:g}%): {listed or 'none'}")
    return lines

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def aligned(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |" for row in rows]


def chain_rows(predicted, simulated, converged, found):
    """Rows of the chain table: chain, edge, simulated delay, each column and the
    converged-slew estimate with their errors, and the converged slew."""
    rows = [("Chain", "Input", "Simulated ps", "Shipped ps", "Error %", "Library ps", "Error %", "Effective ps",
             "Error %", "Converged ps", "Error %", "Converged slew ps")]
    for key in converged:
        chain, edge = key
        row = [chain, edge, f"{simulated[key]:.1f}"]
        for column in COLUMNS:
            row += [f"{predicted[column][key]:.1f}", f"{found[column][key]:+.2f}"]
        estimate, slew = converged[key]
        row += [f"{estimate:.1f}", f"{predict.error_pct(estimate, simulated[key]):+.2f}", f"{slew:.1f}"]
        rows.append(tuple(row))
    return rows


def module_fits(predicted, simulated):
    """{(set, device, edge, source): (slope ps per X, intercept ps)} of per-module delay
    against load, for every chain set and device whose three loads are all present."""
    groups = {}
    for chain in chains.CHAINS:
        groups.setdefault((chain.family, chain.device), []).append(chain)
    fits = {}
    for (family, device), members in groups.items():
        if not all((chain.name, edge) in simulated for chain in members for edge in EDGES):
            continue
        for edge in EDGES:
            for source, table in (("simulation", simulated), *((column, predicted[column]) for column in COLUMNS)):
                points = [(LOAD_UNITS[chain.load], table[chain.name, edge] / chain.modules) for chain in members]
                fits[family, device, edge, source] = predict.fit(points)
    return fits


def variation(value, base):
    """(value - base) / |base| in %, one decimal, with no negative zero."""
    return f"{round((value - base) / abs(base) * 100, 1) + 0.0:+.1f}%"


def fit_rows(fits):
    """Slope and intercept of the simulation, and each column's variation from them in %,
    laid out as Table 5.5 of the thesis: edges down, devices across."""
    devices = list(dict.fromkeys((family, device) for family, device, _, _ in fits))
    if not devices:
        return []
    head = ["Input", "Source"]
    for _, device in devices:
        head += [f"{device} slope", "Intercept"]
    rows = [tuple(head)]
    for edge in EDGES:
        for source in ("simulation", *COLUMNS):
            row = [edge, source]
            for family, device in devices:
                slope, intercept = fits[family, device, edge, source]
                if source == "simulation":
                    row += [f"{slope:.3f} ps", f"{intercept:.2f} ps"]
                else:
                    base_slope, base_intercept = fits[family, device, edge, "simulation"]
                    if base_slope == 0 or base_intercept == 0:
                        raise PredictError(f"{device} {edge}: a simulated slope or intercept of zero has no variation")
                    row += [variation(slope, base_slope), variation(intercept, base_intercept)]
            rows.append(tuple(row))
    return rows


def report(predictions, simulated, limit, complete=True):
    """Lines of the prediction: the error figures, every chain's predictions, the chain
    table, the chains that miss and the per-module fits. simulated holds seconds."""
    predicted, converged = delays(predictions), converged_delays(predictions)
    simulated = {key: value * 1e12 for key, value in simulated.items()}
    found = errors(predicted, simulated)
    lines = figures(found) if complete else []
    lines += figure_lines(predicted, converged)
    lines += aligned(chain_rows(predicted, simulated, converged, found))
    lines += miss_lines(found, limit)
    rows = fit_rows(module_fits(predicted, simulated))
    return lines + (aligned(rows) if rows else [])
