// ----------------------------------------------------------------------------
// merge.cpp    One library a corner from the cells' own libraries
// ----------------------------------------------------------------------------
#include "liberty/merge.hpp"

#include <set>

#include "common/error.hpp"
#include "liberty/parser.hpp"

namespace flowell::liberty {

namespace {

Group without_cells(const Group& library)
{
    Group header = library;
    header.groups.clear();
    for (const auto& group : library.groups)
        if (group.type != "cell")
            header.groups.push_back(group);
    return header;
}

}  // namespace

std::string merge_libraries(const std::vector<std::string>& paths, const std::string& comment)
{
    if (paths.empty())
        throw Error("merge: no libraries were given");

    Group                 merged;
    std::string           first_header;
    std::set<std::string> cells;
    for (const auto& path : paths) {
        Group       library = parse_file(path);
        std::string header  = write(without_cells(library));
        if (first_header.empty()) {
            first_header = header;
            merged       = without_cells(library);
        } else if (header != first_header) {
            throw Error("merge: " + path + " has a header unlike " + paths.front());
        }
        for (const auto& group : library.groups) {
            if (group.type != "cell")
                continue;
            if (!cells.insert(group.name()).second)
                throw Error("merge: cell " + group.name() + " appears twice, again in " + path);
            merged.groups.push_back(group);
        }
    }
    for (auto& attribute : merged.attributes)
        if (attribute.name == "comment")
            attribute.values = {Value{comment, true}};
    return write(merged);
}

}  // namespace flowell::liberty
