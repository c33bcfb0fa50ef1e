// ----------------------------------------------------------------------------
// models.hpp    One section of the kit's model library, flattened
// ----------------------------------------------------------------------------
#pragma once

#include <memory>
#include <set>
#include <string>
#include <vector>

namespace flowell::spice {

// The text of section SECTION of a ".lib" model library, with every
// .include and nested .lib of it expanded in place, relative to the file that
// names it. A missing section, a file that can't be read, or a section that
// includes itself is an error that names the file.
std::string flattened_section(const std::string& library_path, const std::string& section);

// The path of that text as a file named by its digest in the folder
// flowell-models of TMPDIR (else /tmp), written once. ngspice loads the
// combined sky130 library this way in about a fifteenth of the time its
// .lib statement takes, and a path that depends on nothing but the text keeps
// the cache's keys the same in every copy of the project.
std::string section_file(const std::string& library_path, const std::string& section);

// ----------------------------------------------------------------------------
// Devices of a cell
// ----------------------------------------------------------------------------

// The names, in lower case, that the .subckt and .model lines outside every
// subcircuit of a model file define. A binned model NAME.1, NAME.2 ... defines
// NAME as well, as ngspice picks the bin by size. Each path is read once per
// process; an unbalanced .subckt or .ends, a definition without a name, or a
// file that defines nothing is an error.
std::shared_ptr<const std::set<std::string>> defined_devices(const std::string& models_path);

// The subcircuits and models that the element lines of .subckt CELL name, in
// lower case and in order of first use. Only Xn and Mn lines are read.
std::vector<std::string> subckt_devices(const std::string& text, const std::string& cell, const std::string& where);

// An error naming the cell and the device unless every device of .subckt CELL
// in the netlist is defined in the model file
void check_cell_devices(const std::string& netlist_path, const std::string& cell, const std::string& models_path);

}  // namespace flowell::spice
