#include "parameters.h"

#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

bool repeatable(const std::string &key) { return key == "vco" || key == "pi_phase" || key == "mixer_tone"; }

}  // namespace

Parameters::Parameters(const std::string &file) : path(file) {
    std::ifstream input(file);
    if (!input) throw ParameterError("cannot read parameter file " + file);
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::string key;
        if (!(words >> key)) continue;
        std::string where = file + ":" + std::to_string(number);
        if (key == "corner") {
            if (!(words >> corner_name)) throw ParameterError(where + ": corner without a name");
            continue;
        }
        std::vector<double> row;
        std::string word;
        while (words >> word) {
            errno = 0;
            char *end = nullptr;
            double number_value = std::strtod(word.c_str(), &end);
            if (*end != '\0' || errno == ERANGE) throw ParameterError(where + ": '" + word + "' is not a number");
            row.push_back(number_value);
        }
        if (row.empty()) throw ParameterError(where + ": key " + key + " without a value");
        if (table.count(key) && !repeatable(key)) throw ParameterError(where + ": key " + key + " given twice");
        table[key].push_back(row);
    }
    if (corner_name.empty()) throw ParameterError(file + ": no corner line");
}

const std::vector<double> &Parameters::values(const std::string &key, size_t count) const {
    auto found = table.find(key);
    if (found == table.end()) throw ParameterError(path + ": parameter " + key + " missing");
    const auto &row = found->second.front();
    if (count && row.size() != count)
        throw ParameterError(path + ": parameter " + key + " needs " + std::to_string(count) + " values, has " +
                             std::to_string(row.size()));
    return row;
}

const std::vector<std::vector<double>> &Parameters::rows(const std::string &key, size_t count) const {
    auto found = table.find(key);
    if (found == table.end()) throw ParameterError(path + ": parameter " + key + " missing");
    for (const auto &row : found->second)
        if (row.size() != count)
            throw ParameterError(path + ": each " + key + " line needs " + std::to_string(count) + " values");
    return found->second;
}
