{% macro rect_on_grid() -%}
proc rect {layer x0 y0 x1 y1} {
    set left [format %.3f [grid [expr {min($x0, $x1)}]]]
    set bottom [format %.3f [grid [expr {min($y0, $y1)}]]]
    set right [format %.3f [grid [expr {max($x0, $x1)}]]]
    set top [format %.3f [grid [expr {max($y0, $y1)}]]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}
{%- endmacro %}

{% macro finish() -%}
    select top cell
    puts "$cell bounding box, um: [box values]"
    gds write build/gds/$cell.gds

    # device cells beside the top cell, so that the .mag loads again
    foreach child [cellname list children $cell] {
        cellname filepath $child build/mag
    }
    cellname filepath $cell build/mag
    writeall force
} message]} {
    puts stderr "$cell layout failed: $message"
    exit 1
}
quit -noprompt
{%- endmacro %}
