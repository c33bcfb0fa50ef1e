// ----------------------------------------------------------------------------
// models.hpp    One section of the kit's model library, flattened
// ----------------------------------------------------------------------------
#pragma once

#include <string>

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

}  // namespace flowell::spice
