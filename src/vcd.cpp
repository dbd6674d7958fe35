// ---------------------------------------------------------------------------
// vcd.cpp     Reader of ngspice event dumps (eprvcd)
// ---------------------------------------------------------------------------
#include "vcd.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace {

std::runtime_error file_error(const std::string& path, long line, const std::string& what)
{
    return std::runtime_error(path + ":" + std::to_string(line) + ": " + what);
}

std::vector<std::string> words_of(const std::string& line)
{
    std::vector<std::string> words;
    std::istringstream       stream(line);
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

double unit_seconds(const std::string& unit)
{
    static const std::map<std::string, double> units = {
        {"s", 1.0}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
    const auto found = units.find(unit);
    return found == units.end() ? 0.0 : found->second;
}

}  // namespace

std::vector<EventTrace> read_vcd(const std::string& path, const std::vector<std::string>& names)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open file");

    // Header: time scale and identifiers
    std::map<std::string, std::string> name_of;
    double                             scale = 0.0;
    std::string                        line;
    long                               line_number = 0;
    bool                               defined     = false;
    while (!defined && std::getline(file, line)) {
        ++line_number;
        const auto words = words_of(line);
        if (words.empty())
            continue;
        if (words[0] == "$timescale") {
            if (words.size() != 4 || words[3] != "$end")
                throw file_error(path, line_number, "time scale not on one line");
            char*        end    = nullptr;
            const double number = std::strtod(words[1].c_str(), &end);
            scale               = number * unit_seconds(words[2]);
            if (*end != '\0' || !(scale > 0.0))
                throw file_error(path, line_number, "unknown time scale '" + words[1] + " " + words[2] + "'");
        } else if (words[0] == "$var") {
            if (words.size() != 6 || words[5] != "$end")
                throw file_error(path, line_number, "unreadable $var line");
            if (words[2] != "1")
                throw file_error(path, line_number, "signal " + words[4] + " is not one bit wide");
            name_of[words[3]] = words[4];
        } else if (words[0] == "$enddefinitions") {
            defined = true;
        } else if (words[0] != "$date" && words[0] != "$version" && words[0] != "$scope" &&
                   words[0] != "$upscope" && words[0] != "$comment") {
            throw file_error(path, line_number, "unexpected line '" + line + "'");
        }
    }
    if (!defined)
        throw std::runtime_error(path + ": no $enddefinitions line");
    if (!(scale > 0.0))
        throw std::runtime_error(path + ": no time scale");

    // Wanted signals
    std::map<std::string, size_t> wanted;
    std::vector<EventTrace>       traces(names.size());
    for (size_t k = 0; k < names.size(); ++k) {
        const auto found = std::find_if(name_of.begin(), name_of.end(),
                                        [&](const auto& entry) { return entry.second == names[k]; });
        if (found == name_of.end())
            throw std::runtime_error(path + ": no signal named '" + names[k] + "'");
        wanted[found->first] = k;
        traces[k].name       = names[k];
    }

    // Changes
    double time     = 0.0;
    bool   has_time = false;
    while (std::getline(file, line)) {
        ++line_number;
        const auto words = words_of(line);
        if (words.empty() || words[0] == "$dumpvars" || words[0] == "$end")
            continue;
        const std::string& word = words[0];
        if (words.size() != 1)
            throw file_error(path, line_number, "unexpected line '" + line + "'");

        if (word[0] == '#') {
            char*      end   = nullptr;
            errno            = 0;
            const auto ticks = std::strtoull(word.c_str() + 1, &end, 10);
            if (word.size() < 2 || *end != '\0' || errno != 0)
                throw file_error(path, line_number, "unreadable time '" + word + "'");
            const double next = static_cast<double>(ticks) * scale;
            if (has_time && next < time)
                throw file_error(path, line_number, "time runs backwards");
            time     = next;
            has_time = true;
            continue;
        }

        const char value = static_cast<char>(std::tolower(static_cast<unsigned char>(word[0])));
        if (value != '0' && value != '1' && value != 'x' && value != 'z')
            throw file_error(path, line_number, "unexpected line '" + line + "'");
        const std::string id = word.substr(1);
        if (name_of.count(id) == 0)
            throw file_error(path, line_number, "undeclared identifier '" + id + "'");
        const auto found = wanted.find(id);
        if (found == wanted.end())
            continue;

        auto& changes = traces[found->second].changes;
        if (!changes.empty() && changes.back().time == time)
            changes.back().value = value;
        else
            changes.push_back({time, value});
    }
    if (file.bad())
        throw std::runtime_error(path + ": read error");

    for (const EventTrace& trace : traces)
        if (trace.changes.empty() || trace.changes.front().time != 0.0)
            throw std::runtime_error(path + ": signal '" + trace.name + "' has no start value");
    return traces;
}

std::vector<double> event_rises(const EventTrace& trace)
{
    std::vector<double> rises;
    for (size_t i = 1; i < trace.changes.size(); ++i)
        if (trace.changes[i - 1].value == '0' && trace.changes[i].value == '1')
            rises.push_back(trace.changes[i].time);
    return rises;
}

char event_value(const EventTrace& trace, double t)
{
    const auto after = std::upper_bound(trace.changes.begin(), trace.changes.end(), t,
                                        [](double time, const Change& change) { return time < change.time; });
    if (after == trace.changes.begin())
        return 'x';
    return (after - 1)->value;
}
