// ---------------------------------------------------------------------------
// device_mismatch.cpp     Threshold mismatch on every device of a netlist
// ---------------------------------------------------------------------------
#include "device_mismatch.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <random>
#include <sstream>
#include <vector>

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// FNV-1a, 64 bits
std::uint64_t name_hash(const std::string& name)
{
    std::uint64_t hash = 14695981039346656037ull;
    for (unsigned char c : lower(name)) {
        hash ^= c;
        hash *= 1099511628211ull;
    }
    return hash;
}

std::vector<std::string> words_of(const std::string& text)
{
    std::istringstream       stream(text);
    std::vector<std::string> words;
    std::string              word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// Spaces around "=" are legal SPICE, so "nfin = 2" becomes "nfin=2"
std::string joined_assignments(const std::string& text)
{
    std::string result;
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] == '=') {
            while (!result.empty() && std::isspace(static_cast<unsigned char>(result.back())))
                result.pop_back();
            result += '=';
            while (i + 1 < text.size() && std::isspace(static_cast<unsigned char>(text[i + 1])))
                ++i;
        } else {
            result += text[i];
        }
    }
    return result;
}

// Text ahead of an inline "$" or ";" comment
std::string without_comment(const std::string& text, std::size_t& comment_at)
{
    comment_at = text.size();
    for (std::size_t i = 0; i < text.size(); ++i)
        if ((text[i] == '$' || text[i] == ';') &&
            (i == 0 || std::isspace(static_cast<unsigned char>(text[i - 1])))) {
            comment_at = i;
            break;
        }
    return text.substr(0, comment_at);
}

std::string trimmed_end(const std::string& text)
{
    std::size_t end = text.size();
    while (end > 0 && std::isspace(static_cast<unsigned char>(text[end - 1])))
        --end;
    return text.substr(0, end);
}

struct Statement
{
    std::vector<std::string> lines;   // first line, then its "+" continuations
    int                      first_line = 0;
};

std::string failure(const Statement& statement, const std::string& reason)
{
    return "line " + std::to_string(statement.first_line) + ": " + reason + ": '" +
           statement.lines.front() + "'";
}

}   // namespace

// ---------------------------------------------------------------------------
// Draw
// ---------------------------------------------------------------------------
// mt19937_64 and seed_seq are fixed by the C++ standard, while the standard
// normal distribution is not, so the normal draw is Marsaglia's polar method
// on 53-bit uniforms. Only log and sqrt enter it.

double device_draw(std::uint32_t seed, const std::string& subcircuit, const std::string& device)
{
    const std::uint64_t place = name_hash(subcircuit);
    const std::uint64_t name  = name_hash(device);
    std::seed_seq       sequence{seed,
                           static_cast<std::uint32_t>(place), static_cast<std::uint32_t>(place >> 32),
                           static_cast<std::uint32_t>(name), static_cast<std::uint32_t>(name >> 32)};
    std::mt19937_64     generator(sequence);

    const double scale = 1.0 / 9007199254740992.0;   // 2^-53
    for (;;) {
        const double u = 2.0 * static_cast<double>(generator() >> 11) * scale - 1.0;
        const double v = 2.0 * static_cast<double>(generator() >> 11) * scale - 1.0;
        const double s = u * u + v * v;
        if (s > 0.0 && s < 1.0)
            return u * std::sqrt(-2.0 * std::log(s) / s);
    }
}

// ---------------------------------------------------------------------------
// Netlist
// ---------------------------------------------------------------------------

MismatchResult apply_mismatch(const std::string& netlist, std::uint32_t seed, double sigma_v)
{
    if (!(sigma_v >= 0.0) || !std::isfinite(sigma_v))
        throw MismatchError("sigma must be a finite value of 0 V or more");

    // Statements with their continuation lines
    std::vector<Statement> statements;
    {
        std::istringstream stream(netlist);
        std::string        line;
        int                number = 0;
        while (std::getline(stream, line)) {
            ++number;
            if (!line.empty() && line.back() == '\r')
                line.pop_back();
            const std::size_t start = line.find_first_not_of(" \t");
            if (start != std::string::npos && line[start] == '+' && !statements.empty()) {
                statements.back().lines.push_back(line);
                continue;
            }
            statements.push_back({{line}, number});
        }
    }

    MismatchResult           result;
    std::vector<std::string> scopes;
    double                   sum = 0, squares = 0;
    std::ostringstream       out;

    for (Statement& statement : statements) {
        const std::string head  = statement.lines.front();
        const std::size_t start = head.find_first_not_of(" \t");
        const char        kind  = start == std::string::npos ? ' ' : static_cast<char>(std::tolower(
                                                                    static_cast<unsigned char>(head[start])));

        // Scope
        if (kind == '.') {
            const std::vector<std::string> words = words_of(lower(head));
            if (words.front() == ".subckt") {
                if (words.size() < 2)
                    throw MismatchError(failure(statement, ".subckt without a name"));
                scopes.push_back(words[1]);
            } else if (words.front() == ".ends") {
                if (scopes.empty())
                    throw MismatchError(failure(statement, ".ends without .subckt"));
                scopes.pop_back();
            }
        }

        if (kind == 'm')
            throw MismatchError(failure(statement, "an M device takes no delvtrand"));

        // BSIM-CMG instance: name, drain, gate, source, bulk, model, parameters
        if (kind == 'n') {
            std::string whole;
            std::size_t comment_at = 0;
            for (std::size_t i = 0; i < statement.lines.size(); ++i) {
                std::string text = without_comment(statement.lines[i], comment_at);
                if (i > 0)
                    text = text.substr(text.find('+') + 1);
                whole += " " + text;
            }
            const std::vector<std::string> words = words_of(joined_assignments(whole));
            if (words.size() < 7)
                throw MismatchError(failure(statement, "an instance needs four nodes, a model and its sizes"));
            for (int i = 1; i <= 5; ++i)
                if (words[i].find('=') != std::string::npos)
                    throw MismatchError(failure(statement, "an instance needs four nodes and a model"));
            const std::string model = lower(words[5]);
            if (model.rfind("nmos", 0) != 0 && model.rfind("pmos", 0) != 0)
                throw MismatchError(failure(statement, "model " + words[5] + " is not a BSIM-CMG transistor"));
            for (std::size_t i = 6; i < words.size(); ++i) {
                const std::size_t equals = words[i].find('=');
                if (equals == std::string::npos || equals == 0 || equals + 1 == words[i].size())
                    throw MismatchError(failure(statement, "parameter '" + words[i] + "' is not key=value"));
                if (lower(words[i].substr(0, equals)) == "delvtrand")
                    throw MismatchError(failure(statement, "delvtrand is already set"));
            }

            const double value = sigma_v * device_draw(seed, scopes.empty() ? "" : scopes.back(), words[0]);
            char         text[64];
            std::snprintf(text, sizeof text, " delvtrand=%.6e", value);
            std::string& last = statement.lines.back();
            std::size_t  cut  = 0;
            without_comment(last, cut);
            last = trimmed_end(last.substr(0, cut)) + text + (cut < last.size() ? " " + last.substr(cut) : "");

            ++result.devices;
            sum += value;
            squares += value * value;
        }

        for (const std::string& line : statement.lines)
            out << line << '\n';
    }

    if (!scopes.empty())
        throw MismatchError(".subckt " + scopes.back() + " has no .ends");
    if (result.devices == 0)
        throw MismatchError("the netlist holds no BSIM-CMG instance");

    result.netlist = out.str();
    result.mean_v  = sum / result.devices;
    result.rms_v   = std::sqrt(squares / result.devices);
    return result;
}
