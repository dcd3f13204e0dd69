#include "json.hpp"

#include <cmath>
#include <cstdlib>
#include <set>

namespace welsor {

const Json* Json::find(const std::string& key) const {
    for (const auto& member : members)
        if (member.first == key) return &member.second;
    return nullptr;
}

const char* Json::kind_name(Kind kind) {
    switch (kind) {
    case Kind::null: return "null";
    case Kind::boolean: return "a boolean";
    case Kind::number: return "a number";
    case Kind::string: return "a string";
    case Kind::array: return "an array";
    case Kind::object: return "an object";
    }
    return "?";
}

namespace {

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    Json document() {
        Json value = parse_value(0);
        skip_space();
        if (position_ != text_.size()) fail("text after the end of the document");
        return value;
    }

private:
    const std::string& text_;
    size_t position_ = 0;

    [[noreturn]] void fail(const std::string& message) const {
        size_t line = 1, column = 1;
        for (size_t i = 0; i < position_ && i < text_.size(); ++i) {
            if (text_[i] == '\n') {
                ++line;
                column = 1;
            } else {
                ++column;
            }
        }
        throw JsonError("line " + std::to_string(line) + ", column " + std::to_string(column) + ": " + message);
    }

    void skip_space() {
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (c != ' ' && c != '\t' && c != '\n' && c != '\r') break;
            ++position_;
        }
    }

    char peek() {
        skip_space();
        if (position_ >= text_.size()) fail("unexpected end of the document");
        return text_[position_];
    }

    void expect(char c) {
        if (peek() != c) fail(std::string("expected '") + c + "'");
        ++position_;
    }

    void literal(const char* word) {
        for (const char* p = word; *p; ++p, ++position_)
            if (position_ >= text_.size() || text_[position_] != *p) fail(std::string("expected ") + word);
    }

    Json parse_value(int depth) {
        if (depth > 64) fail("nesting too deep");
        Json value;
        char c = peek();
        if (c == '{') {
            value.kind = Json::Kind::object;
            ++position_;
            std::set<std::string> seen;
            if (peek() == '}') {
                ++position_;
                return value;
            }
            while (true) {
                if (peek() != '"') fail("expected a key in quotes");
                std::string key = parse_string();
                if (!seen.insert(key).second) fail("key \"" + key + "\" appears twice");
                expect(':');
                value.members.emplace_back(key, parse_value(depth + 1));
                char next = peek();
                ++position_;
                if (next == '}') break;
                if (next != ',') fail("expected ',' or '}'");
            }
        } else if (c == '[') {
            value.kind = Json::Kind::array;
            ++position_;
            if (peek() == ']') {
                ++position_;
                return value;
            }
            while (true) {
                value.items.push_back(parse_value(depth + 1));
                char next = peek();
                ++position_;
                if (next == ']') break;
                if (next != ',') fail("expected ',' or ']'");
            }
        } else if (c == '"') {
            value.kind = Json::Kind::string;
            value.text = parse_string();
        } else if (c == 't') {
            literal("true");
            value.kind = Json::Kind::boolean;
            value.boolean = true;
        } else if (c == 'f') {
            literal("false");
            value.kind = Json::Kind::boolean;
        } else if (c == 'n') {
            literal("null");
        } else if (c == '-' || (c >= '0' && c <= '9')) {
            value.kind = Json::Kind::number;
            value.number = parse_number();
        } else {
            fail(std::string("unexpected character '") + c + "'");
        }
        return value;
    }

    std::string parse_string() {
        ++position_;
        std::string out;
        while (true) {
            if (position_ >= text_.size()) fail("unterminated string");
            char c = text_[position_++];
            if (c == '"') break;
            if (static_cast<unsigned char>(c) < 0x20) fail("control character in a string");
            if (c == '\\') {
                if (position_ >= text_.size()) fail("unterminated string");
                char e = text_[position_++];
                switch (e) {
                case '"': out += '"'; break;
                case '\\': out += '\\'; break;
                case '/': out += '/'; break;
                case 'b': out += '\b'; break;
                case 'f': out += '\f'; break;
                case 'n': out += '\n'; break;
                case 'r': out += '\r'; break;
                case 't': out += '\t'; break;
                case 'u': {
                    if (position_ + 4 > text_.size()) fail("short \\u escape");
                    unsigned code = 0;
                    for (int i = 0; i < 4; ++i) {
                        char h = text_[position_++];
                        code <<= 4;
                        if (h >= '0' && h <= '9') code |= h - '0';
                        else if (h >= 'a' && h <= 'f') code |= h - 'a' + 10;
                        else if (h >= 'A' && h <= 'F') code |= h - 'A' + 10;
                        else fail("bad \\u escape");
                    }
                    // names and generator strings are ASCII, so anything wider is kept as '?'
                    out += code < 0x80 ? static_cast<char>(code) : '?';
                    break;
                }
                default: fail("bad escape in a string");
                }
            } else {
                out += c;
            }
        }
        return out;
    }

    double parse_number() {
        size_t start = position_;
        auto digits = [&]() {
            size_t first = position_;
            while (position_ < text_.size() && text_[position_] >= '0' && text_[position_] <= '9') ++position_;
            return position_ - first;
        };
        if (text_[position_] == '-') ++position_;
        if (position_ < text_.size() && text_[position_] == '0') {
            ++position_;
        } else if (digits() == 0) {
            fail("malformed number");
        }
        if (position_ < text_.size() && text_[position_] == '.') {
            ++position_;
            if (digits() == 0) fail("malformed number");
        }
        if (position_ < text_.size() && (text_[position_] == 'e' || text_[position_] == 'E')) {
            ++position_;
            if (position_ < text_.size() && (text_[position_] == '+' || text_[position_] == '-')) ++position_;
            if (digits() == 0) fail("malformed number");
        }
        std::string token = text_.substr(start, position_ - start);
        double value = std::strtod(token.c_str(), nullptr);
        if (!std::isfinite(value)) fail("number out of range");
        return value;
    }
};

}

Json parse_json(const std::string& text) {
    return Parser(text).document();
}

}
