// ---------------------------------------------------------------------------
// wrdata.cpp     Reader of ngspice wrdata tables
// ---------------------------------------------------------------------------
#include "wrdata.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool blank(const std::string& line)
{
    for (char c : line)
        if (!std::isspace(static_cast<unsigned char>(c)))
            return false;
    return true;
}

std::runtime_error file_error(const std::string& path, long line, const std::string& what)
{
    return std::runtime_error(path + ":" + std::to_string(line) + ": " + what);
}

}  // namespace

Waveforms read_wrdata(const std::string& path, const std::vector<std::string>& names)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open file");

    // Header
    std::string line;
    long        line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        if (!blank(line))
            break;
    }
    std::vector<std::string> header;
    std::istringstream       words(line);
    for (std::string word; words >> word;)
        header.push_back(lower(word));
    if (header.empty())
        throw file_error(path, line_number, "no header line");
    if (header.front() != "time")
        throw file_error(path, line_number, "first column is '" + header.front() + "', not time");

    // Column lookup
    std::vector<size_t> wanted;
    for (const std::string& name : names) {
        size_t index = 0;
        while (index < header.size() && header[index] != lower(name))
            ++index;
        if (index == header.size())
            throw file_error(path, line_number, "no column named '" + name + "'");
        wanted.push_back(index);
    }

    // Rows
    Waveforms           waves;
    std::vector<double> row(header.size());
    waves.columns.resize(names.size());
    while (std::getline(file, line)) {
        ++line_number;
        if (blank(line))
            continue;

        size_t      fields = 0;
        const char* cursor = line.c_str();
        while (true) {
            while (std::isspace(static_cast<unsigned char>(*cursor)))
                ++cursor;
            if (*cursor == '\0')
                break;
            char*        end   = nullptr;
            const double value = std::strtod(cursor, &end);
            if (end == cursor || (*end != '\0' && !std::isspace(static_cast<unsigned char>(*end))) ||
                !std::isfinite(value)) {
                const char* stop = cursor;
                while (*stop != '\0' && !std::isspace(static_cast<unsigned char>(*stop)))
                    ++stop;
                throw file_error(path, line_number,
                                 "cannot read '" + std::string(cursor, stop) + "' as a number");
            }
            if (fields < row.size())
                row[fields] = value;
            ++fields;
            cursor = end;
        }
        if (fields != header.size())
            throw file_error(path, line_number,
                             std::to_string(fields) + " fields where the header has " +
                                 std::to_string(header.size()));

        if (!waves.time.empty() && row[0] <= waves.time.back())
            throw file_error(path, line_number, "time does not increase");
        waves.time.push_back(row[0]);
        for (size_t k = 0; k < wanted.size(); ++k)
            waves.columns[k].push_back(row[wanted[k]]);
    }
    if (file.bad())
        throw std::runtime_error(path + ": read error");
    if (waves.time.size() < 2)
        throw std::runtime_error(path + ": fewer than two time points");
    return waves;
}
