// ---------------------------------------------------------------------------
// options.hpp    Command-line options of the model tools
// ---------------------------------------------------------------------------
#pragma once

#include "usage.hpp"

#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

// Options follow the command word, and each takes one value. Only those in
// repeated may be given more than once.
class Options
{
public:
    Options(int argc, char** argv, const std::set<std::string>& known,
            const std::set<std::string>& repeated = {})
    {
        for (int i = 2; i < argc; i += 2) {
            const std::string option = argv[i];
            const std::string name   = option.rfind("--", 0) == 0 ? option.substr(2) : "";
            if (!known.count(name))
                throw UsageError("unknown option '" + option + "'");
            if (i + 1 >= argc)
                throw UsageError(option + " needs a value");
            std::vector<std::string>& values = values_[name];
            if (!values.empty() && !repeated.count(name))
                throw UsageError(option + " given twice");
            values.push_back(argv[i + 1]);
        }
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    const std::vector<std::string>& texts(const std::string& name) const
    {
        const auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("--" + name + " is required");
        return found->second;
    }

    const std::string& text(const std::string& name) const { return texts(name).front(); }

    double number(const std::string& name) const { return ::number("--" + name, text(name)); }

    double number(const std::string& name, double otherwise) const
    {
        return has(name) ? number(name) : otherwise;
    }

    long whole(const std::string& name, long low, long high) const
    {
        const std::string&        value  = text(name);
        const std::optional<long> result = parse_whole(value, 0);
        if (!result || *result < low || *result > high)
            throw UsageError("--" + name + " needs a whole number from " + std::to_string(low) +
                             " to " + std::to_string(high) + ", not '" + value + "'");
        return *result;
    }

    long whole(const std::string& name, long low, long high, long otherwise) const
    {
        return has(name) ? whole(name, low, high) : otherwise;
    }

private:
    std::map<std::string, std::vector<std::string>> values_;
};
