#include "options.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

namespace gopar::meas {

Options::Options(int argc, char** argv, const std::set<std::string>& valued, const std::set<std::string>& flags)
{
    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        if (arg.rfind("--", 0) != 0)
            throw std::invalid_argument("unexpected argument " + arg);
        const std::string name = arg.substr(2);
        if (flags.count(name)) {
            flags_.insert(name);
            continue;
        }
        if (!valued.count(name))
            throw std::invalid_argument("unknown option " + arg);
        if (i + 1 >= argc)
            throw std::invalid_argument("option " + arg + " needs a value");
        if (values_.count(name))
            throw std::invalid_argument("option " + arg + " given twice");
        values_[name] = argv[++i];
    }
}

bool Options::has(const std::string& name) const
{
    return values_.count(name) != 0;
}

bool Options::flag(const std::string& name) const
{
    return flags_.count(name) != 0;
}

std::string Options::text(const std::string& name) const
{
    const auto found = values_.find(name);
    if (found == values_.end())
        throw std::invalid_argument("missing option --" + name);
    if (found->second.empty())
        throw std::invalid_argument("option --" + name + " is empty");
    return found->second;
}

double Options::number(const std::string& name) const
{
    const std::string value = text(name);
    char* stop = nullptr;
    errno = 0;
    const double result = std::strtod(value.c_str(), &stop);
    if (*stop != '\0' || errno == ERANGE || !std::isfinite(result))
        throw std::invalid_argument("option --" + name + " is not a number: " + value);
    return result;
}

long Options::integer(const std::string& name) const
{
    const std::string value = text(name);
    char* stop = nullptr;
    errno = 0;
    const long result = std::strtol(value.c_str(), &stop, 10);
    if (*stop != '\0' || errno == ERANGE)
        throw std::invalid_argument("option --" + name + " is not an integer: " + value);
    return result;
}

unsigned long Options::hex(const std::string& name) const
{
    std::string value = text(name);
    if (value.rfind("0x", 0) == 0 || value.rfind("0X", 0) == 0)
        value = value.substr(2);
    if (value.empty() || value[0] == '-' || value[0] == '+')
        throw std::invalid_argument("option --" + name + " is not hexadecimal: " + text(name));
    char* stop = nullptr;
    errno = 0;
    const unsigned long result = std::strtoul(value.c_str(), &stop, 16);
    if (*stop != '\0' || errno == ERANGE)
        throw std::invalid_argument("option --" + name + " is not hexadecimal: " + text(name));
    return result;
}

std::vector<std::string> Options::list(const std::string& name) const
{
    std::vector<std::string> items;
    std::istringstream in(text(name));
    std::string item;
    while (std::getline(in, item, ','))
        items.push_back(item);
    if (text(name).back() == ',')
        items.push_back("");
    for (const auto& i : items)
        if (i.empty())
            throw std::invalid_argument("option --" + name + " has an empty item");
    return items;
}

double whole_number(const std::string& text)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !std::isfinite(value))
        throw std::invalid_argument("'" + text + "' is not a number");
    return value;
}

std::vector<std::pair<int, std::string>> data_lines(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);
    std::vector<std::pair<int, std::string>> lines;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string first;
        if (words >> first && first[0] != '#')
            lines.emplace_back(number, line);
    }
    return lines;
}

int guarded_main(const char* tool, int (*body)(int, char**), int argc, char** argv)
{
    try {
        return body(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << tool << ": " << error.what() << '\n';
        return 1;
    }
}

}  // namespace gopar::meas
