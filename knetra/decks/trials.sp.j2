* Knetra: {{ title }}
* cell {{ cell }}, corner {{ corner.name }} ({{ corner.section }}, {{ corner.vdd_v }} V, {{ corner.temp_c }} C)
{% for line in notes %}
* {{ line }}
{% endfor %}
{% include "header.sp.j2" %}

* gap: the constrained event's offset from the launching event, larger is easier
.param gap={{ hi_s | num }}
{% for source in sources %}
v{{ source.pin | lower }} {{ source.pin }} 0 pwl({{ source.pwl }})
{% endfor %}

* output loads
{% for pin, farad in loads %}
c{{ pin | lower }} {{ pin }} 0 {{ farad | num }}
{% endfor %}
{% macro trial(indent, far=False) %}
{{ indent }}alterparam gap = $&g
{{ indent }}reset
{{ indent }}tran {{ tmax_s | num }} {{ tstop_s | num }} 0 {{ tmax_s | num }}
{% if far and reference %}
{{ indent }}meas tran t_ref when v({{ reference.pin }})={{ reference.volts | num }} {{ reference.edge }}=1 td={{ reference.after_s | num }}
{{ indent }}let ref = t_ref - t_launch
{% endif %}
{{ indent }}let deadline = t_launch + {{ pushout }} * ref
{{ indent }}let ok = 1
{% for line in criterion %}
{{ indent }}{{ line }}
{% endfor %}
{{ indent }}let runs = runs + 1
{% endmacro %}

.control
set noaskquit
let t_launch = {{ launch_s | num }}
* the search's bracket, as the full search has it, and its lattice of 2^{{ steps }} intervals
let lo = {{ lo_s | num }}
let hi = {{ hi_s | num }}
let n = {{ 2 ** steps }}
let cell = (hi - lo) / n
* every vector the loops update is made here, before the first analysis, so that it outlives each plot
let ref = 0
let deadline = 0
let ok = 1
let runs = 0
let g = hi
let im = 0
let ia = 0
let ib = 0
let a_ok = 0
let b_ok = 0
let lo_ok = 0
let hi_ok = 0
let safe_ok = 0
let unsafe_ok = 0
let widened = 0
let w = 0
let go = 0
let found = 0
let failing = 0
{% if mode == "far" %}
* far from the race: the easy end of the bracket, where the cell must work; the reference delay
let g = hi
{{ trial("", far=True) }}
let hi_ok = ok
echo "hi_ok = $&hi_ok"
echo "reference_delay_s = $&ref"
{% elif mode == "bracket" %}
* the far run's reference delay at this related-pin transition
let ref = {{ reference_delay_s | num }}
* the bound's safe side: the cell must meet the definition
let g = {{ safe_s | num }}
{{ trial("") }}
let safe_ok = ok
{% if unsafe_s is none %}
* the bound's unsafe side lies at or below the pulse's own ramp, where no search finds a width: not run
let unsafe_ok = 0
{% else %}
* the bound's unsafe side: the cell must not
let g = {{ unsafe_s | num }}
{{ trial("") }}
let unsafe_ok = ok
{% endif %}
echo "safe_ok = $&safe_ok"
echo "unsafe_ok = $&unsafe_ok"
{% elif mode == "check" %}
* another lead-up once, at the value that the setting lead-up found: the cell must meet the definition
let ref = {{ reference_delay_s | num }}
let g = {{ safe_s | num }}
{{ trial("") }}
let safe_ok = ok
echo "safe_ok = $&safe_ok"
{% elif mode == "predicted" %}
* the far run's reference delay at this related-pin transition; the far end passed there
let ref = {{ reference_delay_s | num }}
* the predicted bracket, lattice points {{ start[0] }} and {{ start[1] }}
let ia = {{ start[0] }}
let ib = {{ start[1] }}
let g = lo + ia * cell
{{ trial("") }}
let a_ok = ok
let g = lo + ib * cell
{{ trial("") }}
let b_ok = ok
* where the ends do not straddle the value, the bracket moves past the end that failed to, doubling its
* width each run, until it does or it reaches an end of the lattice (the far end passed in the far run)
let w = ib - ia
let go = 1
if a_ok < 0.5
  let go = 0
end
while go > 0.5
  let widened = 1
  let ib = ia
  let w = 2 * w
  let ia = ia - w
  if ia < 0
    let ia = 0
  end
  let g = lo + ia * cell
{{ trial("  ") }}
  let a_ok = ok
  let go = 0
  if a_ok > 0.5
    if ia > 0
      let go = 1
    end
  end
end
let go = 1
if b_ok > 0.5
  let go = 0
end
if widened > 0.5
  let go = 0
end
while go > 0.5
  let widened = 1
  let ia = ib
  let w = 2 * w
  let ib = ib + w
  let b_ok = 1
  if ib > n - 1
    let ib = n
  else
    let g = lo + ib * cell
{{ trial("    ") }}
    let b_ok = ok
  end
  let go = 0
  if b_ok < 0.5
    let go = 1
  end
end
let lo_ok = a_ok
* bisection on the lattice: ib always a point where the cell works
while ib - ia > 1
  let im = floor((ia + ib) / 2)
  let g = lo + im * cell
{{ trial("  ") }}
  if ok > 0.5
    let ib = im
  else
    let ia = im
  end
end
let found = lo + ib * cell
let failing = lo + ia * cell
echo "lo_ok = $&lo_ok"
echo "constraint_s = $&found"
echo "failing_s = $&failing"
echo "widened = $&widened"
{% endif %}
echo "transients_run = $&runs"
quit
.endc
.end
