// DAMSEL model runner

#include "Vdamsel_model.h"
#include "verilated.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace {

constexpr int MAX_POINTS = 16;
constexpr int PATH_COLUMNS = 5;

enum class Kind { Real, Positive, Count, Flag };

struct Key {
    const char* name;
    Kind kind;
    std::function<void(Vdamsel_model&, double)> set;
};

#define PORT(port, kind) \
    Key { #port, kind, [](Vdamsel_model& top, double value) { top.port = value; } }
#define COUNT_PORT(port) \
    Key { #port, Kind::Count, [](Vdamsel_model& top, double value) { top.port = static_cast<int>(value); } }
#define FLAG_PORT(port) \
    Key { #port, Kind::Flag, [](Vdamsel_model& top, double value) { top.port = value != 0.0; } }

const std::vector<Key> KEYS = {
    PORT(fin, Kind::Positive),
    COUNT_PORT(cycles),
    COUNT_PORT(window),
    PORT(limiter_threshold, Kind::Real),
    PORT(limiter_threshold_slope, Kind::Real),
    PORT(limiter_ctl1, Kind::Real),
    PORT(limiter_delay, Kind::Real),
    PORT(sense_rise, Kind::Real),
    PORT(sense_fall, Kind::Real),
    PORT(xor_a_rise, Kind::Real),
    PORT(xor_a_fall, Kind::Real),
    PORT(xor_b_rise, Kind::Real),
    PORT(xor_b_fall, Kind::Real),
    PORT(cml_a_rise, Kind::Real),
    PORT(cml_a_fall, Kind::Real),
    PORT(cml_b_rise, Kind::Real),
    PORT(cml_b_fall, Kind::Real),
    FLAG_PORT(cml_inverts),
    PORT(cmos_a_rise, Kind::Real),
    PORT(cmos_a_fall, Kind::Real),
    PORT(cmos_b_rise, Kind::Real),
    PORT(cmos_b_fall, Kind::Real),
    FLAG_PORT(cmos_inverts),
    PORT(duty_gain, Kind::Real),
    PORT(duty_target, Kind::Real),
    PORT(duty_current_limit, Kind::Positive),
    PORT(duty_capacitance, Kind::Positive),
    PORT(duty_pole1, Kind::Positive),
    PORT(duty_pole2, Kind::Positive),
    PORT(ctl1_start, Kind::Real),
    PORT(ctl1_min, Kind::Real),
    PORT(ctl1_max, Kind::Real),
    PORT(delay_gain, Kind::Real),
    PORT(delay_target, Kind::Real),
    PORT(delay_current_limit, Kind::Positive),
    PORT(delay_capacitance, Kind::Positive),
    PORT(delay_pole1, Kind::Positive),
    PORT(delay_pole2, Kind::Positive),
    PORT(ctl2_start, Kind::Real),
    PORT(ctl2_min, Kind::Real),
    PORT(ctl2_max, Kind::Real),
};

struct Value {
    double number;
    int line;
};

struct Record {
    int number = 0;
    int end_line = 0;
    std::map<std::string, Value> values;
    std::vector<std::vector<double>> path;
    int path_line = 0;
};

std::string file_name;

[[noreturn]] void fail(int line, const std::string& key, const std::string& message) {
    std::fflush(stdout);
    std::fprintf(stderr, "damsel_model: %s:%d: %s: %s\n", file_name.c_str(), line, key.c_str(),
                 message.c_str());
    std::exit(1);
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

const Key* find_key(const std::string& name) {
    for (const auto& key : KEYS)
        if (name == key.name) return &key;
    return nullptr;
}

// Parse one finite number that fills the whole field
double parse_number(const std::string& field, int line, const std::string& key) {
    if (field.empty()) fail(line, key, "no value");
    errno = 0;
    char* end = nullptr;
    const double number = std::strtod(field.c_str(), &end);
    if (*end != '\0' || errno == ERANGE || !std::isfinite(number))
        fail(line, key, "'" + field + "' is not a finite number");
    return number;
}

std::vector<double> parse_numbers(const std::string& text, int line, const std::string& key) {
    std::vector<double> numbers;
    std::size_t start = 0;
    while (true) {
        start = text.find_first_not_of(" \t", start);
        if (start == std::string::npos) break;
        const auto stop = text.find_first_of(" \t", start);
        numbers.push_back(parse_number(text.substr(start, stop - start), line, key));
        if (stop == std::string::npos) break;
        start = stop;
    }
    return numbers;
}

void check_kind(const Key& key, double number, int line) {
    switch (key.kind) {
    case Kind::Real:
        break;
    case Kind::Positive:
        if (number <= 0.0) fail(line, key.name, "must be positive");
        break;
    case Kind::Count:
        if (number < 1.0 || number > 1e9 || number != std::floor(number))
            fail(line, key.name, "must be a whole positive number");
        break;
    case Kind::Flag:
        if (number != 0.0 && number != 1.0) fail(line, key.name, "must be 0 or 1");
        break;
    }
}

void add_line(Record& record, const std::string& text, int line) {
    const auto equals = text.find('=');
    if (equals == std::string::npos) fail(line, text, "expected 'key = value' or 'end'");
    const std::string key = trim(text.substr(0, equals));
    const std::string field = trim(text.substr(equals + 1));

    // Add a path point
    if (key == "path") {
        const auto numbers = parse_numbers(field, line, key);
        if (numbers.size() != PATH_COLUMNS)
            fail(line, key, "expected ctl2, direct_rise, direct_fall, delayed_rise and delayed_fall");
        if (record.path.size() == MAX_POINTS) fail(line, key, "more than 16 points");
        if (!record.path.empty() && numbers[0] <= record.path.back()[0])
            fail(line, key, "ctl2 must be strictly increasing");
        record.path.push_back(numbers);
        record.path_line = line;
        return;
    }

    // Take a scalar key
    const Key* known = find_key(key);
    if (known == nullptr) fail(line, key, "unknown key");
    if (record.values.count(key) != 0)
        fail(line, key, "given twice, first on line " + std::to_string(record.values[key].line));
    const double number = parse_number(field, line, key);
    check_kind(*known, number, line);
    record.values[key] = Value{number, line};
}

// Check what only the whole record shows
void check_record(Record& record) {
    for (const auto& key : KEYS)
        if (record.values.count(key.name) == 0)
            fail(record.end_line, key.name, "missing from record " + std::to_string(record.number));
    if (record.path.size() < 2)
        fail(record.end_line, "path", "fewer than 2 points in record " + std::to_string(record.number));

    const auto& values = record.values;
    const auto& window = values.at("window");
    if (window.number >= values.at("cycles").number)
        fail(window.line, "window", "must be less than cycles");
    for (const char* loop : {"ctl1", "ctl2"}) {
        const std::string name = loop;
        const auto& low = values.at(name + "_min");
        const auto& high = values.at(name + "_max");
        const auto& start = values.at(name + "_start");
        if (low.number >= high.number) fail(high.line, name + "_max", "must be above " + name + "_min");
        if (start.number < low.number || start.number > high.number)
            fail(start.line, name + "_start", "must lie within " + name + "_min and " + name + "_max");
    }
}

void load(Vdamsel_model& top, const Record& record) {
    for (const auto& key : KEYS) key.set(top, record.values.at(key.name).number);

    top.path_points = static_cast<int>(record.path.size());
    for (int i = 0; i < MAX_POINTS; ++i) {
        const auto& point = record.path[std::min<std::size_t>(i, record.path.size() - 1)];
        top.path_ctl2[i] = point[0];
        top.direct_rise[i] = point[1];
        top.direct_fall[i] = point[2];
        top.delayed_rise[i] = point[3];
        top.delayed_fall[i] = point[4];
    }
}

void step(Vdamsel_model& top) {
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
}

void run(Vdamsel_model& top, const Record& record) {
    load(top, record);
    top.reset = 1;
    step(top);
    top.reset = 0;
    const int cycles = static_cast<int>(record.values.at("cycles").number);
    for (int cycle = 0; cycle < cycles; ++cycle) step(top);

    std::printf("record=%d fin_dbc=%.4f cml_fin_dbc=%.4f cmos_fin_dbc=%.4f f4_dbc=%.4f ctl1=%.9g "
                "ctl2=%.9g limiter_duty=%.9g sense_duty=%.9g cmos_duty=%.9g cml_duty=%.9g "
                "settled=%d clipped=%d\n",
                record.number, top.fin_dbc, top.cml_fin_dbc, top.cmos_fin_dbc, top.f4_dbc, top.ctl1,
                top.ctl2, top.limiter_duty, top.sense_duty, top.cmos_duty, top.cml_duty,
                static_cast<int>(top.settled), static_cast<int>(top.clipped));
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: damsel_model FILE (or - for standard input)\n");
        return 2;
    }

    // Open the parameter file
    const std::string argument = argv[1];
    file_name = argument == "-" ? "stdin" : argument;
    std::ifstream file;
    if (argument != "-") {
        file.open(argument);
        if (!file) {
            std::fprintf(stderr, "damsel_model: %s: cannot open the parameter file\n", argument.c_str());
            return 1;
        }
    }
    std::istream& input = argument == "-" ? std::cin : file;

    const auto context = std::make_unique<VerilatedContext>();
    const auto top = std::make_unique<Vdamsel_model>(context.get());

    // Run each record as soon as it ends
    Record record;
    int records = 0;
    bool open = false;
    int line = 0;
    std::string text;
    while (std::getline(input, text)) {
        ++line;
        text = trim(text.substr(0, text.find('#')));
        if (text.empty()) continue;
        if (text == "end") {
            if (!open) fail(line, "end", "no record before it");
            record.end_line = line;
            check_record(record);
            run(*top, record);
            open = false;
            continue;
        }
        if (!open) {
            record = Record{};
            record.number = ++records;
            open = true;
        }
        add_line(record, text, line);
    }
    if (input.bad()) fail(line, "file", "read error");

    // A file may end its last record without 'end'
    if (open) {
        record.end_line = line;
        check_record(record);
        run(*top, record);
    }
    if (records == 0) fail(line, "file", "no record");
    return 0;
}
