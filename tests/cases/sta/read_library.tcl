# One library on its own, with the count of its cells
# The test sets library and name before sourcing this.

read_liberty $library
puts "pufade cells [llength [get_lib_cells $name/*]]"
