// ---------------------------------------------------------------------------
// run_tool.hpp     Tool runs of the C++ tests
// ---------------------------------------------------------------------------
#pragma once

#include <cstdlib>
#include <fstream>
#include <map>
#include <string>
#include <sys/wait.h>

struct Run
{
    int                           status = -1;
    std::map<std::string, double> figures;
};

// Runs the command with its output to path and reads back every
// "name = number" line it printed
inline Run run_tool(const std::string& command, const std::string& path)
{
    const int status = std::system((command + " > " + path + " 2> /dev/null").c_str());
    Run       result;
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::ifstream file(path);
    std::string   line;
    while (std::getline(file, line)) {
        const std::size_t equals = line.find(" = ");
        if (equals != std::string::npos)
            result.figures[line.substr(0, equals)] = std::atof(line.c_str() + equals + 3);
    }
    return result;
}
