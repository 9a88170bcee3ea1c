# ============================================================================
# datasheet_lines.py          Lines and texts of the datasheet's tables
# ============================================================================
"""What each line of the datasheet's and README's tables holds, and how a
figure or a limit is written."""
import decimal
import re
from dataclasses import dataclass

from datasheet_run import DatasheetError

# ----------------------------------------------------------------------------
# Section 5: bench forms
# ----------------------------------------------------------------------------
# Each form of a bench: (bench, run text, {netlist column of values.csv:
# netlist text}). {samples} in a run text is the run's mismatch sample count.
FORMS = {
    "vco":        ("vco", "vco bench", {"schematic": "extracted ring core, other blocks schematic"}),
    "ring":       ("ring", "ring bench", {"layout": "extracted ring core"}),
    "track":      ("track", "track bench", {"schematic": "extracted ring core, other blocks schematic"}),
    "phases":     ("phases", "phases bench, {samples} mismatch samples",
                   {"schematic": "extracted ring core, other blocks schematic"}),
    "settling":   ("loop", "loop bench, settling run",
                   {"schematic": "schematics with an oscillator fitted to the extracted ring"}),
    "transistor": ("loop", "loop bench, whole transistor loop",
                   {"schematic": "extracted ring core, other blocks schematic"}),
    "step":       ("loop", "loop bench, whole transistor loop against the model",
                   {"schematic": "extracted ring core, other blocks schematic; model"}),
    "lms":        ("loop", "loop bench, settling form with dither and LMS",
                   {"schematic": "schematics with an oscillator fitted to the extracted ring"}),
    "spur":       ("loop", "loop bench, settling run, vi and vp ripple at 50 MHz times Kv",
                   {"schematic": "schematics; Kv fitted on the extracted ring"}),
    "track pump": ("track_pump", "tracking pump bench",
                   {"schematic": "extracted ring core, other blocks schematic"}),
    "window":     ("vi_window", "vi window bench, {samples} mismatch samples",
                   {"schematic": "schematic"}),
    "bias":       ("bias", "bias bench", {"schematic": "schematic"}),
    "model":      ("model", "model bench", {"schematic": "model fitted at the corner"}),
    "jitter":     ("model", "model bench, from simulated sensitivities and device noise",
                   {"schematic": "noise of the extracted ring core and schematic blocks, model loop"}),
    "cold start": ("model", "model bench, cold starts on the corner band table", {"schematic": "model with the RTL"}),
    "logic":      ("logic", "logic bench", {"configured": "model with the RTL"}),
    "reset":      ("logic", "Icarus reset test", {"configured": "RTL"}),
    "flow":       ("flow", "OpenROAD flow", {"configured": "routed netlist with parasitics"}),
    "route":      ("flow", "OpenROAD flow", {"configured": "routed database"}),
}


@dataclass(frozen=True)
class Line:
    """One line of the electrical table.

    rows: the rows it shows, or () for a figure of the sampled bench that no
    row holds (figure, as mean and 3 sigma over the samples). merge, for two
    rows: "same" shows their one figure, "each" both. unjudged "log" takes
    the figure at a corner that the row does not hold from the bench's log.
    count names a log figure shown after the value as "of N"."""
    rows: tuple
    parameter: str
    form: str
    digits: int
    merge: str = "same"
    figure: str = ""
    unit: str = ""
    unjudged: str = ""
    count: str = ""


# ----------------------------------------------------------------------------
# Section 5: electrical characteristics
# ----------------------------------------------------------------------------
ELECTRICAL = (
    Line(("range_low",), "Slowest band at vi = 0.5 V", "vco", 1),
    Line(("range_high",), "Fastest band at vi = 1.2 V", "vco", 1),
    Line(("band_overlap",), "Overlap of adjacent bands, worst pair, as a share of the slower band's tuning span "
                            "from vi = 0.5 V to 1.2 V", "vco", 1),
    Line(("vco_start_state",), "Band frequency after two start states, 100 ns", "vco", 3),
    Line(("vco_switch_plate",), "Lowest plate of a closed band switch, top of vi in every band", "vco", 3),
    Line(("ring_range_high",), "Ring core alone, band 15 at vi = 1.2 V, four balanced output buffers", "ring", 1),
    Line(("ring_range_margin",), "Same, slow corner margin", "ring", 1),
    Line(("track_span_up",), "Tracking span up, vt = vmid to vdd - 0.45 V at vi = vmid + 0.18 V, "
                             "bands the search takes, -40 and 105 C", "track", 1),
    Line(("track_span_down",), "Tracking span down, vt = vmid to 0.35 V at vi = vmid - 0.18 V, same bands",
         "track", 1),
    Line(("quadrature",), "Quadrature error at 800 MHz, mean and 3 sigma", "phases", 1),
    Line(("duty_cycle",), "Duty cycle at 800 MHz, every output and sample", "phases", 1),
    Line((), "Differential quadrature error, CK_t/CK_c crossing to DQS_t/DQS_c crossing less a quarter "
         "period, mean and 3 sigma", "phases", 1, figure="diff_quad_error_ps", unit="ps"),
    Line((), "CK crossing offset, CK_c fall less CK_t rise, mean and 3 sigma", "phases", 1, figure="ck_cross_ps",
         unit="ps"),
    Line(("track_pulse_step",), "Ring frequency move of one tracking pulse, largest over vt", "track pump", 4),
    Line(("track_leakage",), "Ring frequency drift from tracking pump leakage at 105 C", "track pump", 3),
    Line(("window_threshold_low",), "vi window lower threshold less vmid - 0.15 V, mean and 3 sigma", "window", 1),
    Line(("window_threshold_high",), "vi window upper threshold less vmid + 0.15 V, mean and 3 sigma", "window", 1),
    Line(("window_power",), "vi window comparator power", "window", 3),
    Line(("bias_start_current",), "Bias current against its working state, from 1.0 us after either start",
         "bias", 2),
    Line(("bias_start_vmid",), "vmid against 0.4722 of the supply, from 1.0 us after either start", "bias", 2),
    Line(("bias_start_current_cold",), "Same current, -40 C on 1.71 and 1.80 V", "bias", 2),
    Line(("bias_start_vmid_cold",), "Same vmid, -40 C on 1.71 and 1.80 V", "bias", 2),
    Line(("lock_typical", "lock_corners"), "Lock residual, peak to peak over the last 16 cycles", "settling", 2),
    Line(("static_phase",), "Static phase error, feedback edge less reference edge at the PFD", "settling", 2),
    Line(("divider_count",), "Count error", "transistor", 0),
    Line(("phase_order",), "Output edges out of order after lock", "transistor", 0),
    Line(("runt_free",), "Runt pulses after lock", "transistor", 0),
    Line(("power",), "Power at 800 MHz, outputs on their loads, logic not included", "transistor", 2,
         unjudged="log"),
    Line(("model_agreement",), "Step response, RMS difference over ten cycles", "step", 2),
    Line(("model_step_time",), "Step response, 37% time ratio", "step", 2),
    Line(("loop_frequency_error",), "Ring frequency error at the start of the whole run", "transistor", 0),
    Line(("lms_sign_transistor",), "LMS windows that miss a step toward the null", "lms", 0),
    Line(("ref_spur",), "Reference spur at f_out +- 50 MHz, dither off", "spur", 1),
    Line(("bandwidth_n8",), "Bandwidth after trim, N = 8, every band the search can take", "model", 3),
    Line(("bandwidth_n16",), "Bandwidth after trim, N = 16, every band the search can take", "model", 3),
    Line(("bandwidth_n8_cold",), "Same, N = 8, ss devices and passives, -40 C, 1.71 V", "model", 3),
    Line(("bandwidth_n16_cold",), "Same, N = 16, ss devices and passives, -40 C, 1.71 V", "model", 3),
    Line(("bandwidth_n8_tight", "bandwidth_n16_tight"), "Bandwidth within 10% of 2 MHz, N = 8 and 16", "model", 3,
         merge="each"),
    Line(("bandwidth_drift_n8",), "Bandwidth trimmed at one temperature end, judged at the other, N = 8", "model", 3),
    Line(("bandwidth_drift_n16",), "Bandwidth trimmed at one temperature end, judged at the other, N = 16", "model",
         3),
    Line(("track_phase_hit",), "Phase excursion of one tracking pulse, N = 8 and 16", "model", 1),
    Line(("model_null_n8", "model_null_n16"), "Calibration null crossings", "model", 0, merge="each"),
    Line(("jitter_n8",), "Random jitter 100 kHz to 25 MHz, N = 8, estimate", "jitter", 2),
    Line(("jitter_n16",), "Random jitter 100 kHz to 25 MHz, N = 16, estimate", "jitter", 2),
    Line(("lock_time",), "Reset release to lock, M = 4 to 8", "cold start", 2),
    Line(("model_corner_lock",), "Cold starts that never lock, M = 4 to 8", "cold start", 0),
    Line(("logic_bench",), "Failed logic bench cases", "logic", 0, count="cases"),
    Line(("logic_reset",), "Outputs unknown after reset", "reset", 0),
    Line(("flow_setup_slow",), "Setup slack, slow corner, 5% derate", "flow", 3),
    Line(("flow_hold_slow",), "Hold slack, slow corner, 5% derate", "flow", 3),
    Line(("flow_setup_fast",), "Setup slack, fast corner, 5% derate", "flow", 3),
    Line(("flow_hold_fast",), "Hold slack, fast corner, 5% derate", "flow", 3),
    Line(("flow_route",), "Violations left by the detailed router", "route", 0),
)
ELECTRICAL_WIDTHS = [20, 24, 12, 12, 12, 16, 20, 20, 22]


# ----------------------------------------------------------------------------
# README
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Summary:
    """One line of the README's table. parts: ((template, row), ...), whose
    texts are joined by ", ". A template takes signoff's figures of its row,
    {worst} (with its unit), {where} and {range} (least to greatest), or
    {logic_lock} (the flow's power in lock at its two corners) with row None."""
    label: str
    parts: tuple
    section: str


SUMMARY = (
    Summary("Output range", (("slowest band {worst} at {where}", "range_low"),
                             ("fastest {worst} at {where}", "range_high")), "5"),
    Summary("Band overlap", (("{worst} of the slower band's span at {where}", "band_overlap"),), "5"),
    Summary("Quadrature, extracted ring", (("{worst} at {where}", "quadrature"),), "5"),
    Summary("Duty cycle, every output and sample", (("{range}", "duty_cycle"),), "5"),
    Summary("Static phase error, positive with the feedback late, settling run about 20 ps above the whole loop",
            (("{range}", "static_phase"),), "5"),
    Summary("Lock residual", (("{worst} at {where} (lock_typical)", "lock_typical"),
                              ("{worst} at {where} (lock_corners)", "lock_corners")), "5"),
    Summary("Bandwidth after trim", (("{range} at N = 8", "bandwidth_n8"),
                                     ("{range} at N = 16", "bandwidth_n16")), "5"),
    Summary("Bandwidth trimmed at one temperature end, judged at the other",
            (("{range} at N = 8", "bandwidth_drift_n8"), ("{range} at N = 16", "bandwidth_drift_n16")), "4.7, 5"),
    Summary("Tracking span of vt, searched bands, -40 and 105 C",
            (("up {worst} at {where}", "track_span_up"), ("down {worst} at {where}", "track_span_down")), "4.7, 5"),
    Summary("Random jitter estimate", (("{worst} at {where} at N = 8", "jitter_n8"),
                                       ("{worst} at {where} at N = 16", "jitter_n16")), "5"),
    Summary("Reset to lock, M = 4 to 8", (("{range}", "lock_time"),), "4.1, 5"),
    Summary("Power at 800 MHz, tt", (("{worst} analog", "power"), ("{logic_lock} logic in lock", None)), "5, 7"),
    Summary("Reference spur, dither off (stretch)", (("{worst} at {where}", "ref_spur"),), "5"),
    Summary("Model and transistor step responses", (("{worst} at {where}", "model_agreement"),), "5"),
    Summary("Logic flow: setup and hold slack, router violations",
            (("setup {worst}", "flow_setup_slow"), ("hold {worst} at the slow corner", "flow_hold_slow"),
             ("setup {worst}", "flow_setup_fast"), ("hold {worst} at the fast corner", "flow_hold_fast"),
             ("{worst} violations", "flow_route")), "8"),
)
LOGIC_LOCK_DIGITS = 2


# ----------------------------------------------------------------------------
# Sections 7, 8 and 10.3
# ----------------------------------------------------------------------------
# Power of each block group: (label, loop bench figure, digits, budget at tt in mW or None)
POWER_BLOCKS = (
    ("Ring core and its control", "power_ring_mw", 3, 3.5),
    ("Output buffers on their loads", "power_outbuf_mw", 3, 4.0),
    ("Prescaler and counter", "power_divider_mw", 3, 1.5),
    ("Reference buffer, PFD and sampler", "power_reference_mw", 3, 0.5),
    ("Pumps, bias and buffer amplifier", "power_pumps_mw", 3, 0.7),
    ("Buffers of the logic outputs", "power_buffers_mw", 5, None),
)
POWER_SUM    = ("Analog blocks, the sum (row power)", "power_mw", 3)
POWER_LOGIC  = ("Logic in lock at 50 MHz, from the flow report", 2, 1.0)
POWER_TREE   = ("Clock-tree input models, outside the IP", "power_tree_mw", 3)
POWER_BENCH  = "loop"
# The flow's Liberty corners beside the sign-off corners: {corner: (flow figure, name)}
LOGIC_CORNERS = {"ss": ("power_lock_slow_mw", "slow Liberty corner"), "ff": ("power_lock_mw", "fast Liberty corner")}


@dataclass(frozen=True)
class FlowLine:
    """A line of the flow table: figures ((name, digits, unit), ...) of the
    flow bench's log, joined by ", ". A line with a short name is left out,
    and the table's intro says so, where the log has none of its figures, as
    in runs made before scripts/flow_reports.py printed them."""
    label: str
    figures: tuple
    name: str = ""


FLOW_FIGURES = (
    FlowLine("Cells, without tap and fill cells", (("cells", 0, ""),)),
    FlowLine("Cell area, without tap and fill cells", (("area_um2", 0, "um2"),)),
    FlowLine("Die area", (("die_area_um2", 0, "um2"),), "die area"),
    FlowLine("Core utilization, cells with tap cells and without fill cells over the core area",
             (("core_utilization_pct", 1, "%"),), "core utilization"),
    FlowLine("Setup and hold slack, slow corner (ss, 100 C, 1.60 V)",
             (("setup_slack_slow_ns", 3, "ns"), ("hold_slack_slow_ns", 3, "ns"))),
    FlowLine("Setup and hold slack, fast corner (ff, -40 C, 1.95 V)",
             (("setup_slack_fast_ns", 3, "ns"), ("hold_slack_fast_ns", 3, "ns"))),
    FlowLine("Detailed router violations", (("route_violations", 0, ""),)),
    FlowLine("Power in lock (both clocks at 50 MHz), slow and fast corners",
             (("power_lock_slow_mw", 2, "mW"), ("power_lock_mw", 2, "mW"))),
    FlowLine("Power at the clocks of the constraints (feedback at 250 MHz), slow and fast corners",
             (("power_slow_mw", 2, "mW"), ("power_mw", 2, "mW"))),
    FlowLine("CPU and wall time", (("cpu_minutes", 2, "CPU minutes"), ("wall_minutes", 2, "minutes of wall time"))),
)
FLOW_BENCH  = "flow"
FLOW_WIDTHS = [56, 50]

# CPU minutes of the plan: {bench: (budget, unit of the budget: "" for the
# bench's one run, "corner" or "sample")}, and the benches in all. The plan
# gives the tracking path's benches no budget of their own (None).
BUDGETS = {"flow": (10, ""), "logic": (1, ""), "loop": (20, "corner"), "model": (7, "corner"),
           "phases": (0.5, "sample"), "vco": (3, "corner"), "track": (None, "corner"),
           "track_pump": (None, "corner"), "vi_window": (None, "sample")}
BUDGET_ALL = 130


# ----------------------------------------------------------------------------
# Figures and limits as text
# ----------------------------------------------------------------------------
def number_text(value, digits):
    """value to digits decimals, rounded half up from its shortest decimal
    form (3.855 to 3.86, as the log prints it), without a sign on zero."""
    rounded = decimal.Decimal(repr(float(value))).quantize(decimal.Decimal(1).scaleb(-digits), decimal.ROUND_HALF_UP)
    text = f"{rounded:f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def with_unit(text, unit):
    if not unit:
        return text
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


def figure_text(values, digits, unit):
    """One figure, or least to greatest of several that differ as written."""
    low, high = number_text(min(values), digits), number_text(max(values), digits)
    return with_unit(low if low == high else f"{low} to {high}", unit)


def bound_text(spec):
    """A row's limits without their corners: 'at most 400 MHz', '47 to 53%',
    'within 10 ps', 'exactly 1', '0' for a count that must be none."""
    unit = spec.get("unit", "")

    def quantity(value):
        return f"{value:g}" if value == 0 else with_unit(f"{value:g}", unit)

    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        if low == high:
            return f"exactly {quantity(low)}"
        if low == -high:
            return f"within {quantity(high)}"
        return with_unit(f"{low:g} to {high:g}", unit)
    if high is not None:
        return "0" if high == 0 and not unit else f"at most {quantity(high)}"
    if low is not None:
        return f"at least {quantity(low)}"
    raise DatasheetError(f"row {spec['name']} has no limit")


def and_list(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]

